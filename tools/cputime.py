#!/usr/bin/env python3
# ============================================================================
# cputime.py  CPU seconds of each run and bench
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

CPU = re.compile(r"^Total analysis time \(seconds\)\s*=\s*([-+.\deE]+)\s*$", re.M)
SIMULATED = re.compile(r"^sim_us\s*=\s*([-+.\deE]+)\s*$", re.M)


class LogError(Exception):
    pass


def read_log(path):
    """(cpu seconds, simulated us) of one ngspice log, or None if untimed."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LogError(f"{path}: {error}")

    cpu = CPU.findall(text)
    simulated = SIMULATED.findall(text)
    if not cpu and not simulated:
        return None
    if len(simulated) > 1 or not cpu:
        raise LogError(f"{path}: needs a total analysis time and at most one sim_us")
    try:
        seconds = sum(float(value) for value in cpu)
        microseconds = float(simulated[0]) if simulated else None
    except ValueError:
        raise LogError(f"{path}: timing is not a number")
    if seconds < 0 or (microseconds is not None and microseconds <= 0):
        raise LogError(f"{path}: simulated {microseconds} us in {seconds} s")
    return seconds, microseconds


def run_name(path, top):
    """bench/corner[/sample] from spec/BENCH/CORNER/.../run.log, and
    faults/FAULT/bench/corner for the runs of a planted fault."""
    parts = path.relative_to(top).parts[:-1]
    prefix = ()
    if parts[:1] == ("faults",) and len(parts) > 1:
        prefix = parts[:2]
    if "spec" in parts:
        parts = parts[parts.index("spec") + 1:]
    return "/".join(prefix + tuple(parts)) or path.parent.name


def collect(top):
    top = Path(top)
    if not top.is_dir():
        raise LogError(f"{top}: no such folder")
    logs = sorted(top.rglob("run.log"))
    if not logs:
        raise LogError(f"{top}: no run.log below")
    # a command bench such as the model runs ngspice on decks of its own
    logs += sorted(path for path in top.rglob("*.log")
                   if path.name not in ("run.log", "post.log", "command.log")
                   and CPU.search(path.read_text(errors="replace")))
    rows = []
    for path in logs:
        timing = read_log(path)
        name = run_name(path, top)
        if path.name != "run.log":
            name = f"{name}/{path.stem}"
        rows.append((name, timing))
    return rows


def bench_totals(rows):
    """CPU seconds and timed runs of each bench, the first part of a run's
    name, in the order met."""
    totals = {}
    for name, timing in rows:
        bench = name.split("/")[0]
        seconds, runs = totals.get(bench, (0.0, 0))
        if timing is not None:
            seconds, runs = seconds + timing[0], runs + 1
        totals[bench] = (seconds, runs)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU seconds per simulated us of ngspice runs")
    parser.add_argument("folder", nargs="?", default="build/signoff/ocosh")
    options = parser.parse_args(argv)

    try:
        rows = collect(options.folder)
    except LogError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1

    print(f"{'run':<40} {'cpu_s':>9} {'sim_us':>8} {'cpu_s_per_us':>13}")
    for name, timing in rows:
        if timing is None:
            print(f"{name:<40} {'untimed':>9}")
            continue
        seconds, microseconds = timing
        if microseconds is None:
            print(f"{name:<40} {seconds:9.1f}")
            continue
        print(f"{name:<40} {seconds:9.1f} {microseconds:8.3f} {seconds / microseconds:13.1f}")

    print(f"{'bench':<40} {'cpu_s':>9} {'runs':>8}")
    totals = bench_totals(rows)
    for bench, (seconds, runs) in totals.items():
        print(f"{bench:<40} {seconds:9.1f} {runs:8d}")
    print(f"{'all benches':<40} {sum(seconds for seconds, _ in totals.values()):9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
