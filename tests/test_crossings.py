# ============================================================================
# test_crossings.py  device lister and log reading of crossings.py
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402


# ============================================================================
# Device list
# ============================================================================
def test_devices_of_a_two_level_netlist():
    subcircuits = crossings.read_subcircuits(CASES / "netlist")
    found = crossings.devices(subcircuits, "xamp", "pair")
    assert found == [
        ("xamp.xleft.xma", "nfet_01v8_lvt"),
        ("xamp.xright.xma", "nfet_01v8_lvt"),
        ("xamp.xmload", "pfet_01v8"),
    ]


def test_missing_subcircuit_fails():
    subcircuits = crossings.read_subcircuits(CASES / "netlist")
    with pytest.raises(crossings.CrossingError):
        crossings.devices(subcircuits, "xamp", "nopair")


def test_project_ota_and_bias_have_devices():
    subcircuits = crossings.read_subcircuits(ROOT / "netlist")
    assert len(crossings.devices(subcircuits, "xota", "ota")) > 20
    assert len(crossings.devices(subcircuits, "xbias", "bias")) > 5


# ============================================================================
# Log lines
# ============================================================================
@pytest.mark.parametrize("line, name, value", [
    ("dc_gain_db          =  8.277605e+01", "dc_gain_db", 82.77605),
    ("out_cm_v = 8.9526e-01", "out_cm_v", 0.89526),
    ("tran1.cm_op_diff_mv = -1.396e-01", "cm_op_diff_mv", -0.1396),
])
def test_figure_lines(line, name, value):
    match = crossings.FIGURE.match(line)
    assert match.group(1) == name
    assert float(match.group(2)) == pytest.approx(value)


@pytest.mark.parametrize("line", ["stress set by @m.x dg", "dc_gain_db = nan", "Total = ", ""])
def test_other_lines_are_no_figures(line):
    assert crossings.FIGURE.match(line) is None


def test_headroom_line_keeps_its_sign():
    match = crossings.HEADROOM.match("headroom xota.xcore.xm14 -0.0365027")
    assert match.group(1) == "xota.xcore.xm14"
    assert float(match.group(2)) == pytest.approx(-0.0365027)


# ============================================================================
# Resumed runs
# ============================================================================
def test_resume_keeps_a_finished_run_and_reruns_a_stopped_one(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    simulated = []
    monkeypatch.setattr(crossings, "simulate", lambda *job: simulated.append(job[0]) or "new")
    monkeypatch.setattr(crossings, "read_run", lambda *job: "kept")
    finished = ("step", ("slow_cold",), {})
    stopped = ("ota_ol", ("slow_cold",), {})
    (tmp_path / "step" / "slow_cold").mkdir(parents=True)
    (tmp_path / "step" / "slow_cold" / "signoff.status").write_text("0\n")
    (tmp_path / "ota_ol" / "slow_cold").mkdir(parents=True)

    assert crossings.run(finished, resume=True) == "kept"
    assert crossings.run(stopped, resume=True) == "new"
    assert crossings.run(finished, resume=False) == "new"
    assert simulated == ["ota_ol", "step"]


def test_figures_come_from_the_crossings_own_run(tmp_path):
    runs = tmp_path / "spec" / "hold_loop"
    for name, value in [("ss_cold", 86.7), ("ss_cold_temp_125_vdd_1.71", 87.5),
                        ("ss_cold_temp_125_vdd_1.89", 87.9)]:
        (runs / name).mkdir(parents=True)
        (runs / name / "run.log").write_text(f"pm_deg = {value}\n")
    assert [log.parent.name for log in crossings.own_logs(tmp_path, "hold_loop")] == ["ss_cold"]


def test_no_run_gives_no_log(tmp_path):
    assert crossings.own_logs(tmp_path, "hold_loop") == []
