# ============================================================================
# test_benches.py  device lists that benches keep by hand
# ============================================================================
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402


def listed_in_step():
    text = (ROOT / "benches" / "step.sp").read_text()
    block = re.search(r"^set bootsw = \((.*?)\)", text, re.M | re.S)
    assert block, "step.sp has no bootsw list"
    words = block.group(1).replace("\n+", " ").split()
    return sorted((word.split(".")[0], word.split(".")[1].removeprefix("msky130_fd_pr__"))
                  for word in words)


def test_step_reads_every_bootsw_device():
    # a device missing from the list would go unjudged by switch_stress
    subcircuits = crossings.read_subcircuits(ROOT / "netlist")
    drawn = sorted((path.split(".")[-1], model)
                   for path, model in crossings.devices(subcircuits, "xsw", "bootsw"))
    assert listed_in_step() == drawn
