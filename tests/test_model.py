# ============================================================================
# test_model.py  known answers and bad inputs for the model
# ============================================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))

import hold  # noqa: E402
import netlist  # noqa: E402
import noise  # noqa: E402
import settling  # noqa: E402
import sfdr  # noqa: E402
import spice  # noqa: E402
import stepbench  # noqa: E402


# ============================================================================
# Helpers
# ============================================================================
def single_pole(dc_gain, unity, frequency):
    """T(s) = T0 / (1 + s/p) with T0 p = 2 pi unity."""
    pole = unity / dc_gain
    return dc_gain / (1 + 1j * frequency / pole)


def first_order_loop(dc_gain=1000.0, unity=100e6):
    frequency = np.logspace(3, 9, 121)
    gain = single_pole(dc_gain, unity, frequency)
    numerator, denominator = settling.fit_loop_gain(frequency, gain, 0, 1, unity)
    return settling.ClosedLoop(numerator, denominator, unity)


def linear_transfer(gain):
    outputs = np.linspace(-0.8, 0.8, 9)
    return hold.Transfer(outputs, outputs / gain)


# ============================================================================
# Settling
# ============================================================================
def test_single_pole_settles_with_its_closed_loop_time_constant():
    loop = first_order_loop(1000.0, 100e6)
    tau = 1 / (2 * math.pi * 100e6 * (1 + 1 / 1000.0))
    for time in (1e-9, 5e-9, 10e-9):
        assert loop.dynamic([time])[0] == pytest.approx(math.exp(-time / tau), rel=1e-4)


def test_single_pole_closed_loop_pole_and_static_error():
    loop = first_order_loop(1000.0, 100e6)
    assert len(loop.poles) == 1
    assert abs(loop.poles[0].real) / (2 * math.pi) == pytest.approx(100.1e6, rel=1e-4)
    assert loop.loop_dc == pytest.approx(1000.0, rel=1e-6)


def test_fit_recovers_a_zero_and_two_poles():
    unity = 150e6
    frequency = np.logspace(4, 9.5, 200)
    s = 1j * 2 * math.pi * frequency
    zero, pole1, pole2 = 2 * math.pi * 600e6, 2 * math.pi * 20e3, 2 * math.pi * 500e6
    gain = 7500 * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))
    numerator, denominator = settling.fit_loop_gain(frequency, gain, 1, 2, unity)
    assert settling.fit_error(numerator, denominator, frequency, gain, unity) < 1e-6
    loop = settling.ClosedLoop(numerator, denominator, unity)
    assert abs(loop.zeros[0]) / (2 * math.pi) == pytest.approx(600e6, rel=1e-4)


def test_unity_frequency_of_a_single_pole():
    frequency = np.logspace(3, 10, 281)
    assert settling.unity_frequency(frequency, single_pole(1000.0, 100e6, frequency)) \
        == pytest.approx(100e6, rel=2e-3)


def test_slew_time_of_a_known_step_and_rate():
    # tau 1 ns and 100 V/us hand over 0.1 V, so 0.6 V slews 0.5 V in 5 ns
    loop = first_order_loop(1e5, 1 / (2 * math.pi * 1e-9))
    model = settling.Settling(loop, 100e6)
    assert model.limit == pytest.approx(0.1, rel=1e-3)
    assert model.slew_time(0.6) == pytest.approx(5e-9, rel=1e-3)
    assert model.slew_time(-0.6) == pytest.approx(5e-9, rel=1e-3)
    assert model.shortfall(0.6, [2e-9])[0] == pytest.approx(0.4, rel=1e-3)
    assert model.shortfall(0.6, [6e-9])[0] == pytest.approx(0.1 * math.exp(-1), rel=1e-3)


def test_small_step_settles_without_slewing():
    loop = first_order_loop(1e5, 1 / (2 * math.pi * 1e-9))
    model = settling.Settling(loop, 100e6)
    assert model.slew_time(0.05) == 0.0
    assert model.shortfall(0.05, [3e-9])[0] == pytest.approx(0.05 * math.exp(-3), rel=1e-3)


def test_slew_rate_of_known_currents():
    # first stage: 0.8 mA over 4 pF each side is 100 V/us a side, 200 differential
    rate, first, second = settling.slew_rate(0.8e-3, 2e-3, 1e-3, 4e-12, 1e-12)
    assert first == pytest.approx(200e6)
    assert second == pytest.approx(2 * 1e-3 / 5e-12)
    assert rate == pytest.approx(200e6)
    rate, _, second = settling.slew_rate(0.8e-3, 1.2e-3, 0.4e-3, 4e-12, 1e-12)
    assert rate == pytest.approx(2 * 0.4e-3 / 5e-12) == second


def test_right_half_plane_loop_is_refused():
    with pytest.raises(settling.FitError):
        settling.ClosedLoop(np.array([-2.0]), np.array([1.0, 1.0]), 1e6)


# ============================================================================
# Hold error
# ============================================================================
def test_static_error_of_finite_gain_has_the_right_size_and_sign():
    transfer = linear_transfer(1e4)
    beta = 0.8
    for level in (0.6, -0.6):
        expected = -level / (1 + 1e4 * beta)
        settled = hold.settled_output(level, transfer, beta)
        assert settled - level == pytest.approx(expected, rel=1e-6)


def test_hold_error_falls_short_of_the_sample():
    loop = first_order_loop(1e5, 150e6)
    model = settling.Settling(loop, 150e6)
    transfer = linear_transfer(1e4)
    late = hold.hold_error(0.6, np.array([24e-9]), model, transfer, 0.8, 1e-9)[0]
    assert late == pytest.approx(-0.6 / (1 + 8000), rel=1e-3)
    early = hold.hold_error(-0.6, np.array([0.5e-9, 3e-9]), model, transfer, 0.8, 1e-9)
    assert early[0] == pytest.approx(0.6)
    assert 0 < early[1] < 0.6


def test_worst_keeps_the_larger_magnitude_in_either_order():
    assert hold.worst([0.1, -0.3]) == -0.3
    assert hold.worst([-0.3, 0.1]) == -0.3
    assert hold.worst([0.2, -0.05]) == 0.2
    assert hold.worst([-0.05, 0.2]) == 0.2
    with pytest.raises(ValueError):
        hold.worst([])


def test_sequence_picks_the_worse_hold_in_either_order():
    loop = first_order_loop(1e5, 150e6)
    model = settling.Settling(loop, 150e6)
    outputs = np.linspace(-0.8, 0.8, 9)
    # an input offset makes the positive hold twice as bad as the negative one
    transfer = hold.Transfer(outputs, outputs / 1e4 + 20e-6)
    large = abs(float(hold.hold_error(0.6, np.array([18e-9]), model, transfer, 0.8, 1e-9)[0]))
    small = abs(float(hold.hold_error(-0.6, np.array([18e-9]), model, transfer, 0.8, 1e-9)[0]))
    assert large > 1.5 * small
    for levels in ((-0.6, 0.6), (0.6, -0.6)):
        worst, _, _ = hold.sequence(levels, model, transfer, 0.8, 1e-9)
        assert worst == pytest.approx(large, rel=1e-3)


def test_transfer_outside_its_sweep_is_refused():
    with pytest.raises(ValueError):
        linear_transfer(1e4).input_for(0.9)


# ============================================================================
# Noise
# ============================================================================
def test_ktc_of_one_picofarad_at_300_k():
    assert noise.sampled_ktc(300.0, 1.0, 1e-12) == pytest.approx(91.02e-6, rel=1e-3)
    assert noise.sampled_ktc(300.0, 0.5, 1e-12) == pytest.approx(91.02e-6 * math.sqrt(2), rel=1e-3)


def test_noise_adds_in_power():
    ktc = noise.sampled_ktc(398.15, 0.8, 1e-12)
    assert noise.total(150e-6, 398.15, 0.8, 1e-12) == pytest.approx(math.hypot(150e-6, ktc))
    with pytest.raises(ValueError):
        noise.sampled_ktc(300.0, 0.0, 1e-12)


# ============================================================================
# SFDR
# ============================================================================
def test_record_length_and_prime_cycles():
    assert sfdr.is_prime(sfdr.CYCLES)
    assert not sfdr.is_prime(1984)
    assert abs(sfdr.CYCLES / sfdr.RECORD - 31 / 64) < 0.002


def test_sfdr_of_a_third_harmonic_at_70_dbc():
    n = np.arange(sfdr.RECORD)
    angle = 2 * math.pi * sfdr.CYCLES * n / sfdr.RECORD
    record = 0.6 * np.sin(angle) + 0.6 * 10 ** (-70 / 20) * np.sin(3 * angle + 0.4)
    assert sfdr.sfdr_dbc(record, sfdr.CYCLES) == pytest.approx(70.0, abs=0.01)
    record = 0.6 * np.sin(angle) + 2 * 0.6 * 10 ** (-70 / 20) * np.sin(3 * angle + 0.4)
    assert sfdr.sfdr_dbc(record, sfdr.CYCLES) == pytest.approx(70.0 - 6.02, abs=0.01)


def test_cubic_transfer_gives_its_third_harmonic():
    # held = x - c x^3 on a 0.6 V sine: HD3 = c A^3 / 4 over A
    sampled = sfdr.sampled_inputs(sfdr.RECORD, sfdr.CYCLES, 0.6, 0.9, lambda v: 0 * v, 0.0)
    c = 1e-3
    record = sfdr.held_record(sampled, lambda level: level - c * level ** 3)
    expected = -20 * math.log10(c * 0.6 ** 2 / 4 / (1 - 3 * c * 0.6 ** 2 / 4))
    assert sfdr.sfdr_dbc(record, sfdr.CYCLES) == pytest.approx(expected, abs=0.05)


def test_flat_switch_resistance_adds_no_spur():
    sampled = sfdr.sampled_inputs(sfdr.RECORD, sfdr.CYCLES, 0.6, 0.9,
                                  lambda v: 40.0 + 0 * v, 1e-12)
    assert sfdr.sfdr_dbc(sampled, sfdr.CYCLES) > 200


# ============================================================================
# Netlist
# ============================================================================
def test_schematic_ota_is_flattened_to_the_extracted_names():
    elements = netlist.ota_elements(ROOT / "netlist" / "ota.spice", "xota")
    tail = netlist.transistors(elements, "xcore_vtc", ("xcore_tail", "xcore_tb"))
    assert [element.path for element in tail] == ["xota.xcore.xm3c"]
    assert netlist.current_vector(tail[0]) == \
        "@m.xota.xcore.xm3c.msky130_fd_pr__nfet_01v8_lvt[id]"
    assert len(netlist.capacitors(elements, ("xcore_sp", "outp"))) == 6
    assert len(netlist.transistors(elements, "cmc", ("outp", "vdd"))) == 2


def test_missing_device_is_refused():
    elements = netlist.ota_elements(ROOT / "netlist" / "ota.spice", "xota")
    with pytest.raises(netlist.NetlistError):
        netlist.transistors(elements, "xcore_vtc", ("xcore_tail", "vss"))
    with pytest.raises(netlist.NetlistError):
        netlist.ota_elements(CASES / "no_such_netlist.spice", "xota")


# ============================================================================
# Simulator output
# ============================================================================
def test_garbled_loop_table_is_refused():
    with pytest.raises(spice.SimulationError):
        spice.table(CASES / "model_loop_garbled.txt", 3)


def test_short_loop_table_is_refused():
    with pytest.raises(spice.SimulationError):
        spice.table(CASES / "model_loop_short.txt", 3)


def test_missing_table_is_refused():
    with pytest.raises(spice.SimulationError):
        spice.table(CASES / "no_such_table.txt", 3)


def test_step_log_without_the_hold_error_is_refused():
    values = spice.figures((CASES / "model_step_missing.log").read_text())
    with pytest.raises(spice.SimulationError, match="hold_err_pct"):
        spice.require(values, stepbench.NAMES, "step")


def test_step_log_with_an_unparsed_value_is_refused():
    values = spice.figures((CASES / "model_step_garbled.log").read_text())
    with pytest.raises(spice.SimulationError, match="unparsed"):
        spice.require(values, stepbench.NAMES, "step")


def test_step_log_with_an_error_is_refused():
    with pytest.raises(spice.SimulationError):
        spice.check_log((CASES / "model_step_error.log").read_text(), "step")


def test_non_finite_figure_is_refused():
    values = spice.figures("hold_err_pct = nan\n")
    with pytest.raises(spice.SimulationError):
        spice.require(values, ["hold_err_pct"], "step")


# ============================================================================
# Step deck
# ============================================================================
def test_step_deck_takes_the_corner_netlists(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    deck = stepbench.step_deck(ROOT / "benches" / "step.sp", header, cells, ROOT)
    lines = deck.splitlines()
    assert lines[0].startswith("Ocosh full-scale step")
    assert f".include {header.resolve()}" in lines
    assert f".include {cells.resolve()}" in lines
    assert f".include {(ROOT / 'netlist' / 'ocosh.spice').resolve()}" in lines
    assert f".include {(ROOT / 'benches' / 'hold_step.inc').resolve()}" in lines
    assert not any("../netlist" in line for line in lines)


def test_step_deck_puts_the_root_in_place(tmp_path):
    deck = stepbench.step_deck(ROOT / "benches" / "step.sp", tmp_path / "h", tmp_path / "n", ROOT)
    assert "$ROOT" not in deck
    assert f"shell python3 {ROOT.resolve()}/benches/stress.py saves run.sp" in deck


def test_step_deck_keeps_the_bench_transient_and_tolerance(tmp_path):
    deck = stepbench.step_deck(ROOT / "benches" / "step.sp", tmp_path / "h", tmp_path / "n", ROOT)
    lines = [line.strip().lower() for line in deck.splitlines()]
    tolerance = lines.index(".options reltol=1e-4")
    assert tolerance < lines.index(".control")
    assert "tran 20p $&tstop 0 0.2n" in lines


def test_step_deck_without_the_top_level_include_is_refused(tmp_path):
    with pytest.raises(stepbench.DeckError):
        stepbench.step_deck(CASES / "model_step_no_include.sp", tmp_path / "h", tmp_path / "n", ROOT)


def test_run_without_a_corner_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout
