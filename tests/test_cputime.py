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


def test_untimed_ac_log_is_listed(tmp_path):
    write(tmp_path, "spec/ota_ol/tt/run.log", "dc_gain_db = 71.2\n")
    assert dict(cputime.collect(tmp_path))["ota_ol/tt"] is None


def test_cut_log_fails(tmp_path):
    path = write(tmp_path, "run.log", "sim_us = 3.5995\n")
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
