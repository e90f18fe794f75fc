# ============================================================================
# stepbench.py  transistor step deck built from the step bench
# ============================================================================
import re
from pathlib import Path

OCOSH_INCLUDE = re.compile(r"^\s*\.include\s+\.\./netlist/ocosh\.spice\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)

# The comparison runs the step bench's own transient and tolerances, so the
# transistor hold error is the one that the hold_error row judges.
NAMES = ("hold_err_pct", "err_10ns_pct", "err_14ns_pct")


class DeckError(Exception):
    pass


def step_deck(bench, header, netlist, root):
    """The step bench with the corner's header and netlist in place of its
    top-level include, and its other includes by absolute path, or in line
    where they name the project's root."""
    bench = Path(bench)
    # signoff puts the project's root for $ROOT in a deck, so the model does too
    lines = bench.read_text().replace("$ROOT", str(Path(root).resolve())).splitlines()
    found = False
    out = []
    for line in lines:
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
            text = target.read_text()
            if "$ROOT" in text:
                out += text.replace("$ROOT", str(Path(root).resolve())).splitlines()
            else:
                out.append(f"{match.group(1)}{target}")
            continue
        out.append(line)
    if not found:
        raise DeckError(f"{bench}: no '.include ../netlist/ocosh.spice' line to replace")
    return "\n".join(out) + "\n"
