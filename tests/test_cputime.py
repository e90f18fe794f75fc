# ============================================================================
# test_cputime.py  log parsing of tools/cputime.py
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cputime  # noqa: E402

TIMED = """No. of Data Rows : 34852
power_mw = 5.4162
sim_us = 3.5995
Total analysis time (seconds) = 72.5
ngspice-45 done
"""


def write(folder, relative, text):
    path = folder / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_timed_log(tmp_path):
    path = write(tmp_path, "run.log", TIMED)
    assert cputime.read_log(path) == pytest.approx((72.5, 3.5995))


def test_ratio_not_inverted(tmp_path):
    write(tmp_path, "spec/sfdr/tt/run.log", TIMED)
    write(tmp_path, "spec/step/tt/run.log",
          "sim_us = 0.5\nTotal analysis time (seconds) = 10\n")
    assert cputime.main([str(tmp_path)]) == 0
    rows = dict(cputime.collect(tmp_path))
    assert rows["step/tt"] == (10.0, 0.5)
    assert rows["sfdr/tt"][0] / rows["sfdr/tt"][1] == pytest.approx(20.14, abs=0.01)


def test_ac_log_with_analysis_time_is_timed(tmp_path):
    path = write(tmp_path, "run.log", "pm_deg = 84.6\nTotal analysis time (seconds) = 31.5\n")
    assert cputime.read_log(path) == (31.5, None)


def test_bench_totals_add_every_run_of_a_bench(tmp_path):
    write(tmp_path, "spec/step/tt/run.log", "sim_us = 0.85\nTotal analysis time (seconds) = 50\n")
    write(tmp_path, "spec/step/ff_cold/run.log", "sim_us = 0.85\nTotal analysis time (seconds) = 70\n")
    write(tmp_path, "spec/hold_loop/tt/run.log", "Total analysis time (seconds) = 30\n")
    write(tmp_path, "spec/model/tt/hold.log", "Total analysis time (seconds) = 12\n")
    write(tmp_path, "spec/model/tt/step/run.log", "sim_us = 0.85\nTotal analysis time (seconds) = 55\n")
    write(tmp_path, "spec/model/tt/post.log", "noise_uv = 200\n")
    write(tmp_path, "spec/ota_ol/tt/run.log", "dc_gain_db = 71.2\n")
    rows = cputime.collect(tmp_path)
    assert dict(rows)["model/tt/hold"] == (12.0, None)
    totals = cputime.bench_totals(rows)
    assert totals["step"] == (120.0, 2)
    assert totals["hold_loop"] == (30.0, 1)
    assert totals["model"] == (67.0, 2)
    assert totals["ota_ol"] == (0.0, 0)
    assert cputime.main([str(tmp_path)]) == 0


def test_fault_runs_count_apart(tmp_path):
    write(tmp_path, "spec/step/tt/run.log", "sim_us = 0.85\nTotal analysis time (seconds) = 50\n")
    write(tmp_path, "faults/cmfb_body/run/spec/step/tt/run.log",
          "sim_us = 0.85\nTotal analysis time (seconds) = 40\n")
    rows = cputime.collect(tmp_path)
    assert dict(rows)["faults/cmfb_body/step/tt"] == (40.0, 0.85)
    totals = cputime.bench_totals(rows)
    assert totals["step"] == (50.0, 1)
    assert totals["faults"] == (40.0, 1)


def test_untimed_ac_log_is_listed(tmp_path):
    write(tmp_path, "spec/ota_ol/tt/run.log", "dc_gain_db = 71.2\n")
    assert dict(cputime.collect(tmp_path))["ota_ol/tt"] is None


def test_cut_log_fails(tmp_path):
    path = write(tmp_path, "run.log", "sim_us = 3.5995\n")
    with pytest.raises(cputime.LogError):
        cputime.read_log(path)


def test_two_simulated_lengths_fail(tmp_path):
    path = write(tmp_path, "run.log", "sim_us = 1\nsim_us = 2\nTotal analysis time (seconds) = 7\n")
    with pytest.raises(cputime.LogError):
        cputime.read_log(path)


def test_garbled_timing_fails(tmp_path):
    path = write(tmp_path, "run.log", "sim_us = 3.5.9\nTotal analysis time (seconds) = 7\n")
    with pytest.raises(cputime.LogError):
        cputime.read_log(path)


def test_binary_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_bytes(b"\xff\xfe\x00sim_us")
    with pytest.raises(cputime.LogError):
        cputime.read_log(path)


def test_missing_folder_fails(tmp_path):
    assert cputime.main([str(tmp_path / "absent")]) != 0


def test_folder_without_logs_fails(tmp_path):
    assert cputime.main([str(tmp_path)]) != 0
