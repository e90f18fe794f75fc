# ============================================================================
# stepbench.py  transistor step deck built from the step bench
# ============================================================================
import re
from pathlib import Path

OCOSH_INCLUDE = re.compile(r"^\s*\.include\s+\.\./netlist/ocosh\.spice\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)
TRAN = re.compile(r"^\s*tran\s+20p\s+\$&tstop\s+0\s+20p\s*$", re.IGNORECASE)

# The comparison runs at a 100 ps step limit in place of the bench's 20 ps,
# which the step bench keeps for the switch stress. The hold error, the only
# figure compared, moved by 1.4e-6 % FS at tt and 1.4e-4 % FS at ff_cold
# against 20 ps, in a quarter of the time.
COMPARISON_TRAN = "tran 100p $&tstop 0 100p"
NAMES = ("hold_err_pct", "err_10ns_pct", "err_14ns_pct")


class DeckError(Exception):
    pass


def step_deck(bench, header, netlist, root):
    """The step bench with the corner's header and netlist in place of its
    top-level include, and its other includes by absolute path."""
    bench = Path(bench)
    lines = bench.read_text().splitlines()
    found = False
    stepped = False
    out = []
    for line in lines:
        if TRAN.match(line):
            out.append(COMPARISON_TRAN)
            stepped = True
            continue
        if OCOSH_INCLUDE.match(line):
            out += [f".include {Path(header).resolve()}",
                    f".include {Path(netlist).resolve()}",
                    f".include {Path(root, 'netlist', 'ocosh.spice').resolve()}"]
            found = True
            continue
        match = INCLUDE.match(line)
        if match and not Path(match.group(2)).is_absolute():
            target = (bench.parent / match.group(2)).resolve()
            if not target.is_file():
                raise DeckError(f"{bench}: included file {match.group(2)} not found")
            out.append(f"{match.group(1)}{target}")
            continue
        out.append(line)
    if not found:
        raise DeckError(f"{bench}: no '.include ../netlist/ocosh.spice' line to replace")
    if not stepped:
        raise DeckError(f"{bench}: no 'tran 20p $&tstop 0 20p' line to replace")
    return "\n".join(out) + "\n"
