# ============================================================================
# test_stress.py  known stresses, junctions and bad inputs for stress.py
# ============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "stress"
sys.path.insert(0, str(ROOT / "benches"))

import stress  # noqa: E402

SCRIPT = ROOT / "benches" / "stress.py"
NETS = ["vdd", "vss", "xdut.dn", "xdut.gn", "xdut.dp", "xdut.gp", "xdut.di", "xdut.gi",
        "xdut.si", "xdut.wi", "xdut.dw", "xdut.gw", "xdut.nw"]
POINTS = 5


# ============================================================================
# Helpers
# ============================================================================
def levels(**changes):
    """Every net of the test deck at 0 V and VDD at 1.8 V over five points,
    with (point, volts) changes by net name (dots written as _)."""
    vectors = {net: np.zeros(POINTS) for net in NETS}
    vectors["vdd"][:] = 1.8
    for name, points in changes.items():
        net = "vdd" if name == "vdd" else "xdut." + name
        for point, volts in points:
            vectors[net][point] = volts
    return vectors


def write_raw(path, vectors, points=POINTS):
    names = ["time"] + list(vectors)
    lines = ["Title: stress test", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    for index, name in enumerate(names):
        wrapped = name if name == "time" or name.startswith("@") else f"v({name})"
        lines.append(f"\t{index}\t{wrapped}\t{'time' if index == 0 else 'voltage'}")
    lines.append("Binary:")
    table = np.column_stack([np.arange(points) * 1e-9] + [vectors[name] for name in names[1:]])
    path.write_bytes(("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes())


def listed(line):
    """Items of one 'set name = ( ... )' line."""
    body = line.split(" = ( ", 1)[1]
    assert body.endswith(" )")
    return body[:-2].split()


def deck_figures(vectors, **options):
    devices, substrate, deep = stress.circuit(CASES / "deck.sp")
    vectors = dict(vectors, time=np.arange(POINTS) * 1e-9)
    return stress.figures(devices, substrate, deep, vectors, **options)


def run_measure(folder, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), "measure", "--folder", str(folder),
                           *arguments], capture_output=True, text=True)


# ============================================================================
# Netlist
# ============================================================================
def test_devices_and_nets_of_the_deck():
    devices, substrate, deep = stress.circuit(CASES / "deck.sp")
    by_name = {device["name"]: device for device in devices}
    assert sorted(by_name) == ["xdut.xd", "xdut.xmi", "xdut.xmn", "xdut.xmp", "xdut.xmw"]
    assert by_name["xdut.xmi"]["kind"] == "nmos"
    assert by_name["xdut.xmi"]["nodes"] == {"d": "xdut.di", "g": "xdut.gi", "s": "xdut.si",
                                            "b": "xdut.wi"}
    assert by_name["xdut.xmp"]["kind"] == "pmos"
    assert by_name["xdut.xmp"]["nodes"]["s"] == "vdd"
    assert by_name["xdut.xd"]["nodes"] == {"a": "vss", "k": "xdut.wi"}
    assert (substrate, deep) == ("vss", "vdd")


def test_saves_list_every_net_once_and_no_standard_cell(tmp_path):
    text = stress.saves_script(CASES / "deck.sp", currents=False)
    assert text.startswith("*ng_script\n")
    lines = text.splitlines()[1:]
    assert len(lines) == stress.CHUNKS
    assert sorted(listed(lines[0])) == sorted(f"v({net})" for net in NETS)
    assert all(listed(line) == ["v(vdd)"] for line in lines[1:])
    assert not any("xinv" in line for line in lines)


def test_saves_with_currents_name_the_kit_devices():
    text = stress.saves_script(CASES / "deck.sp", currents=True)
    assert "@m.xdut.xmi.msky130_fd_pr__nfet_01v8_lvt[ibs]" in text
    assert "@m.xdut.xmp.msky130_fd_pr__pfet_01v8[ibd]" in text
    assert "[id]" not in text


def test_saves_split_long_lists_and_refuse_too_many(monkeypatch):
    monkeypatch.setattr(stress, "CHUNK_CHARACTERS", 40)
    monkeypatch.setattr(stress, "CHUNKS", 8)
    lines = stress.saves_script(CASES / "deck.sp", currents=False).splitlines()[1:]
    assert all(len(line.split(" = ( ")[1]) <= 40 + 2 for line in lines)
    words = [word for line in lines for word in listed(line)]
    assert set(f"v({net})" for net in NETS) == set(words)
    monkeypatch.setattr(stress, "CHUNKS", 2)
    with pytest.raises(stress.StressError):
        stress.saves_script(CASES / "deck.sp", currents=False)


def test_first_definition_of_a_subcircuit_counts():
    devices, _, _ = stress.circuit(CASES / "twice.sp")
    assert [device["name"] for device in devices] == ["xdut.xmfirst"]


@pytest.mark.parametrize("deck", ["undefined.sp", "nomos.sp", "ports.sp", "missing.sp"])
def test_bad_decks_fail(deck):
    with pytest.raises(stress.StressError):
        stress.circuit(CASES / deck)


# ============================================================================
# Terminal stress
# ============================================================================
def test_baseline_stress_is_the_supply_across_the_pmos():
    result = deck_figures(levels())
    assert result["stress"][0] == pytest.approx(1.8)
    assert result["stress"][1] == "xdut.xmp ds"
    assert result["forward"][0] == pytest.approx(0.0)


def test_worst_stress_in_both_orders():
    first = deck_figures(levels(gn=[(2, 2.1)], di=[(3, 2.05)]))
    assert first["stress"][0] == pytest.approx(2.1)
    assert first["stress"][1] == "xdut.xmn dg"
    second = deck_figures(levels(gn=[(2, 2.0)], di=[(3, 2.2)]))
    assert second["stress"][0] == pytest.approx(2.2)
    assert second["stress"][1] == "xdut.xmi dg"


def test_stress_takes_the_difference_not_the_level():
    result = deck_figures(levels(gi=[(1, 2.6)], si=[(1, 1.0)], di=[(1, 1.0)], wi=[(1, 1.0)]))
    assert result["stress"][0] == pytest.approx(1.8)


# ============================================================================
# Junctions
# ============================================================================
@pytest.mark.parametrize("changes, volts, label", [
    ({"wi": [(2, 0.4)]}, 0.4, "xdut.xmi b-s"),
    ({"wi": [(2, 0.4)], "si": [(2, 0.1)]}, 0.4, "xdut.xmi b-d"),
    ({"dp": [(1, 2.15)]}, 0.35, "xdut.xmp d-b"),
    ({"nw": [(3, -0.32)], "dw": [(3, -0.32)]}, 0.32, "xdut.xmw sub-nwell"),
    ({"vdd": [(4, 1.0)], "wi": [(4, 1.25)], "si": [(4, 1.25)], "di": [(4, 1.25)]},
     0.25, "xdut.xmi pwell-dnw"),
    ({"wi": [(2, -0.45)], "si": [(2, -0.45)], "di": [(2, -0.45)]}, 0.45, "xdut.xd a-k"),
])
def test_forward_junctions(changes, volts, label):
    result = deck_figures(levels(**changes))
    assert result["forward"][0] == pytest.approx(volts)
    assert result["forward"][1] == label


def test_reverse_bias_is_not_forward():
    result = deck_figures(levels(si=[(2, 0.4)], di=[(2, 0.4)]))
    assert result["forward"][0] == pytest.approx(0.0)


def test_window_starts_when_vdd_is_up():
    vectors = levels(vdd=[(0, 0.0), (1, 0.9)], wi=[(1, 0.5), (3, 0.1)])
    assert deck_figures(vectors)["forward"][0] == pytest.approx(0.5)
    assert deck_figures(vectors, from_vdd=1.71)["forward"][0] == pytest.approx(0.1)
    with pytest.raises(stress.StressError):
        deck_figures(levels(vdd=[(point, 1.0) for point in range(POINTS)]), from_vdd=1.71)


def test_ramp_current_is_the_largest_forward_current_before_vdd_is_up():
    vectors = levels(vdd=[(0, 0.0), (1, 0.9)])
    devices, _, _ = stress.circuit(CASES / "deck.sp")
    for device in devices:
        if device["kind"] != "diode":
            for which in ("ibs", "ibd"):
                vectors[stress.current_vector(device, which)] = np.zeros(POINTS)
    vectors["@m.xdut.xmi.msky130_fd_pr__nfet_01v8_lvt[ibs]"][:] = [0, 5e-5, 0, 9e-4, 0]
    vectors["@m.xdut.xmp.msky130_fd_pr__pfet_01v8[ibd]"][:] = [3e-5, -2e-4, 0, 0, 0]
    result = deck_figures(vectors, from_vdd=1.71, ramp_current=True)
    assert result["current"][0] == pytest.approx(5e-5)
    assert result["current"][1] == "xdut.xmi ibs"
    vectors["@m.xdut.xmp.msky130_fd_pr__pfet_01v8[ibd]"][:] = [8e-5, -2e-4, 0, 0, 0]
    result = deck_figures(vectors, from_vdd=1.71, ramp_current=True)
    assert result["current"][0] == pytest.approx(8e-5)
    assert result["current"][1] == "xdut.xmp ibd"
    del vectors["@m.xdut.xmp.msky130_fd_pr__pfet_01v8[ibd]"]
    with pytest.raises(stress.StressError):
        deck_figures(vectors, from_vdd=1.71, ramp_current=True)


# ============================================================================
# Files
# ============================================================================
def test_measure_prints_the_figures_and_removes_the_raw(tmp_path):
    for name in ("deck.sp", "parts.spice"):
        shutil.copy(CASES / name, tmp_path / ("run.sp" if name == "deck.sp" else name))
    write_raw(tmp_path / "stress.raw", levels(gn=[(2, 2.1)], wi=[(3, 0.4)]))
    result = run_measure(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "device_stress_v = 2.10000" in result.stdout
    assert "device_stress set by xdut.xmn dg" in result.stdout
    assert "junction_forward_v = 0.40000" in result.stdout
    assert "stress_devices = 4" in result.stdout
    assert not (tmp_path / "stress.raw").exists()


def test_measure_prints_no_negative_ramp_current(tmp_path):
    for name in ("deck.sp", "parts.spice"):
        shutil.copy(CASES / name, tmp_path / ("run.sp" if name == "deck.sp" else name))
    vectors = levels(vdd=[(0, 0.0), (1, 0.9)])
    devices, _, _ = stress.circuit(CASES / "deck.sp")
    for device in devices:
        if device["kind"] != "diode":
            for which in ("ibs", "ibd"):
                vectors[stress.current_vector(device, which)] = np.full(POINTS, -1e-12)
    write_raw(tmp_path / "stress.raw", vectors)
    result = run_measure(tmp_path, "--from-vdd", "1.71", "--ramp-current")
    assert result.returncode == 0, result.stderr
    assert "ramp_junction_ua = 0\n" in result.stdout


def test_missing_net_truncated_or_absent_raw_fails(tmp_path):
    for name in ("deck.sp", "parts.spice"):
        shutil.copy(CASES / name, tmp_path / ("run.sp" if name == "deck.sp" else name))
    assert run_measure(tmp_path).returncode == 1

    vectors = levels()
    del vectors["xdut.wi"]
    write_raw(tmp_path / "stress.raw", vectors)
    result = run_measure(tmp_path)
    assert result.returncode == 1
    assert "xdut.wi was not saved" in result.stderr

    write_raw(tmp_path / "stress.raw", levels())
    data = (tmp_path / "stress.raw").read_bytes()
    (tmp_path / "stress.raw").write_bytes(data[:-8])
    assert run_measure(tmp_path).returncode == 1

    (tmp_path / "stress.raw").write_text("Title: text only\n")
    assert run_measure(tmp_path).returncode == 1


def test_reads_a_raw_file_that_ngspice_wrote(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nv1 a 0 pwl(0 0 1n 1.8)\nr1 a b 1k\nr2 b 0 3k\n"
                    ".control\ntran 0.1n 1n\nwrite divider.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True)
    vectors = stress.read_raw(tmp_path / "divider.raw")
    assert vectors["a"][-1] == pytest.approx(1.8)
    assert np.allclose(vectors["b"], 0.75 * vectors["a"])
