# ============================================================================
# test_plots.py  wave reading and edges of tools/plots.py
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "tools"))

import plots  # noqa: E402


def test_columns_by_name():
    data = plots.read_columns(CASES / "wave.txt", ["time", "v(clk)", "vout"])
    assert data["vout"][2] == pytest.approx(3e-3)
    assert len(data["time"]) == 5


def test_edges_at_mid_level():
    data = plots.read_columns(CASES / "wave.txt", ["time", "v(clk)"])
    assert plots.falling_edges(data["time"], data["v(clk)"], 0.9) == [pytest.approx(1.5e-9)]
    assert plots.rising_edge(data["time"], data["v(clk)"], 0.9) == pytest.approx(3.5e-9)
    assert plots.rising_edge(data["time"], np.zeros(5), 0.9) is None


@pytest.mark.parametrize("name, columns", [
    ("wave_garbled.txt", ["time", "vout"]),
    ("wave.txt",         ["time", "v(rdy)"]),
    ("missing.txt",      ["time"]),
])
def test_bad_wave_fails(name, columns):
    with pytest.raises(plots.PlotError):
        plots.read_columns(CASES / name, columns)
