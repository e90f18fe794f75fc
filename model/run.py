#!/usr/bin/env python3
# ============================================================================
# run.py  model bench: block runs, model figures, transistor step
# ============================================================================
import math
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import decks  # noqa: E402
import hold  # noqa: E402
import netlist  # noqa: E402
import noise  # noqa: E402
import settling  # noqa: E402
import sfdr  # noqa: E402
import spice  # noqa: E402
import stepbench  # noqa: E402

FULL_SCALE = 1.2
LEVELS = (-FULL_SCALE / 2, FULL_SCALE / 2, -FULL_SCALE / 2)

# ---- loop-gain fit ----
# Orders are tried from the smallest (zeros, poles), and the first whose
# largest relative error up to FIT_SPAN times the crossover stays within
# FIT_TOLERANCE is kept.
FIT_ORDERS = ((1, 2), (1, 3), (2, 3), (2, 4), (3, 4), (3, 5))
FIT_SPAN = 5.0
FIT_TOLERANCE = 0.03
FIT_FROM = 1e4

# ---- noise operating point ----
# Probed nodes of the noise run may sit at most this far from the op.
NOISE_OP_BOUND_MV = 1.0


class ModelError(Exception):
    pass


# ============================================================================
# Corner
# ============================================================================
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (folder, header, cells):
        if not path.exists():
            raise ModelError(f"{path}: not found")
    return folder, header, cells


# ============================================================================
# Block runs
# ============================================================================
def block_runs(folder, header, cells):
    elements = netlist.ota_elements(cells, "xota")
    tail = netlist.transistors(elements, "xcore_vtc", ("xcore_tail", "xcore_tb"))
    sinks = netlist.transistors(elements, "xcore_vbt2", ("xcore_s2", "vss"))
    loads = netlist.transistors(elements, "cmc", ("outp", "vdd"))
    cc2 = netlist.capacitors(elements, ("xcore_sp", "outp"))

    texts = {
        "transfer": decks.transfer_deck(header, cells, ROOT, tail, sinks, loads, cc2),
        "hold": decks.hold_deck(header, cells, ROOT),
        "track": decks.track_deck(header, cells, ROOT),
    }
    values = {}
    for name, text in texts.items():
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        values.update(spice.figures(spice.run(deck, folder)))
    return values


def ron_curve(values):
    names = [f"ron_{index}_ohm" for index in range(len(decks.RON_LEVELS))]
    resistances = spice.require(values, names, "track")
    levels = np.array(decks.RON_LEVELS)
    resistances = np.array(resistances)
    if np.any(resistances <= 0):
        raise ModelError("track: a switch resistance is not positive")
    return lambda level: np.interp(level, levels, resistances)


def loop_fit(folder):
    data = spice.table(folder / "loop.txt", 3)
    frequency = data[:, 0]
    gain = data[:, 1] + 1j * data[:, 2]
    unity = settling.unity_frequency(frequency, gain)
    band = (frequency >= FIT_FROM) & (frequency <= FIT_SPAN * unity)
    tried = []
    for zeros, poles in FIT_ORDERS:
        numerator, denominator = settling.fit_loop_gain(frequency[band], gain[band],
                                                        zeros, poles, unity)
        error = settling.fit_error(numerator, denominator, frequency[band], gain[band], unity)
        tried.append(f"{zeros}/{poles}: {100 * error:.1f} %")
        if error > FIT_TOLERANCE:
            continue
        try:
            loop = settling.ClosedLoop(numerator, denominator, unity)
        except settling.FitError as problem:
            tried[-1] += f" ({problem})"
            continue
        return loop, unity, error, (zeros, poles)
    raise ModelError("no loop-gain fit within tolerance: " + ", ".join(tried))


# ============================================================================
# Model
# ============================================================================
def model_figures(values, folder):
    (i_tail, i_sink, i_load, cc2, beta, cs, cl, csense, temp_k, band_uv, start) = spice.require(
        values, ("i_tail_a", "i_sink2_a", "i_load_a", "cc2_f", "beta", "cs_f", "cl_f",
                 "csense_f", "temp_k", "noise_band_uv", "p2_delay_s"), "block runs")
    # The noise run must find the operating point of the op before it, not
    # one from ngspice's transient fallback.
    (noise_op_dev,) = spice.require(values, ("noise_op_dev_mv",), "block runs")
    if not 0 <= noise_op_dev <= NOISE_OP_BOUND_MV:
        raise ModelError(f"the noise run's operating point is {noise_op_dev:.3g} mV off the op")
    if not 0.5 < beta < 1.0:
        raise ModelError(f"feedback factor {beta:.4g} is outside 0.5 to 1")
    if not 0 < start < 5e-9:
        raise ModelError(f"P2 rises {start * 1e9:.3g} ns after CLK, outside 0 to 5 ns")

    transfer_data = spice.table(folder / "transfer.txt", 3)
    transfer = hold.Transfer(transfer_data[:, 1], transfer_data[:, 2])

    loop, unity, error, order = loop_fit(folder)

    # the series Cs and top plate load each output as Cs (1 - beta)
    output_load = cl + csense + cs * (1 - beta)
    rate, first, second = settling.slew_rate(i_tail, i_sink, i_load, cc2, output_load)
    model = settling.Settling(loop, rate)

    hold_err, err10, err14 = hold.sequence(LEVELS, model, transfer, beta, start)

    total = noise.total(band_uv * 1e-6, temp_k, beta, cs)
    ktc = noise.sampled_ktc(temp_k, beta, cs)

    resistance = ron_curve(values)
    sampled = sfdr.sampled_inputs(sfdr.RECORD, sfdr.CYCLES, sfdr.AMPLITUDE,
                                  float(os.environ.get("SIGNOFF_VCM", "0.9")), resistance, cs)

    def held(level):
        return level + float(hold.hold_error(level, np.array([hold.WINDOW[0]]), model,
                                             transfer, beta, start)[0])

    record = sfdr.held_record(sampled, held)
    spurious = sfdr.sfdr_dbc(record, sfdr.CYCLES)

    slowest = min(loop.poles, key=lambda p: abs(p.real))
    figures = {
        "hold_err_model_pct": 100 * hold_err / FULL_SCALE,
        "err10_model_pct": 100 * err10 / FULL_SCALE,
        "err14_model_pct": 100 * err14 / FULL_SCALE,
        "noise_uv": 1e6 * total,
        "noise_band_uv": band_uv,
        "noise_op_dev_mv": noise_op_dev,
        "ktc_uv": 1e6 * ktc,
        "sfdr_dbc": spurious,
        "beta": beta,
        "loop_unity_mhz": unity / 1e6,
        "loop_fit_error_pct": 100 * error,
        "loop_fit_zeros": order[0],
        "loop_fit_poles": order[1],
        "slowest_pole_mhz": abs(slowest.real) / (2 * math.pi) / 1e6,
        "slew_v_per_us": rate * 1e-6,
        "slew_first_v_per_us": first * 1e-6,
        "slew_second_v_per_us": second * 1e-6,
        "slew_ns": 1e9 * model.slew_time(FULL_SCALE / 2),
        "p2_delay_ns": start * 1e9,
        "static_err_pct": 100 * abs(float(hold.settled_output(LEVELS[1], transfer, beta))
                                    - LEVELS[1]) / FULL_SCALE,
    }

    # The Cc2 zero is the lowest real zero in the left half plane. A loop
    # whose fit has none (a ringing loop) prints no zero.
    real_zeros = [abs(z) for z in loop.zeros if z.real < 0 and abs(z.imag) < 1e-6 * abs(z)]
    if real_zeros:
        figures["cc2_zero_mhz"] = min(real_zeros) / (2 * math.pi) / 1e6
    return figures


# ============================================================================
# Transistor step at the same corner
# ============================================================================
def transistor_step(folder, header, cells):
    run = folder / "step"
    run.mkdir(exist_ok=True)
    # The step deck lists its device nets from run.sp, the name that signoff
    # gives a deck, and writes them to stress.raw, which is not needed here.
    deck = run / "run.sp"
    deck.write_text(stepbench.step_deck(ROOT / "benches" / "step.sp", header, cells, ROOT))
    values = spice.figures(spice.run(deck, run))
    (run / "stress.raw").unlink(missing_ok=True)
    return spice.require(values, stepbench.NAMES, "step")


# ============================================================================
# Main
# ============================================================================
def main():
    try:
        folder, header, cells = environment()
        figures = model_figures(block_runs(folder, header, cells), folder)
        for name, value in figures.items():
            if isinstance(value, float) and not math.isfinite(value):
                raise ModelError(f"{name} is not finite")
        tran_err, tran10, tran14 = transistor_step(folder, header, cells)
    except (ModelError, spice.SimulationError, netlist.NetlistError, settling.FitError,
            stepbench.DeckError, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    figures.update({
        "hold_err_tran_pct": tran_err,
        "err10_tran_pct": tran10,
        "err14_tran_pct": tran14,
        "agree_pct": abs(figures["hold_err_model_pct"] - tran_err),
    })
    print("model: noise_uv is an estimate from the hold-phase .noise (1 MHz to 10 GHz)"
          " and the sampled 2kT/(beta Cs)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
