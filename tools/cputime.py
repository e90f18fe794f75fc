#!/usr/bin/env python3
# ============================================================================
# cputime.py  CPU seconds per simulated microsecond of each run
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
    if len(simulated) != 1 or not cpu:
        raise LogError(f"{path}: needs one sim_us and a total analysis time")
    try:
        seconds = sum(float(value) for value in cpu)
        microseconds = float(simulated[0])
    except ValueError:
        raise LogError(f"{path}: timing is not a number")
    if microseconds <= 0 or seconds < 0:
        raise LogError(f"{path}: simulated {microseconds} us in {seconds} s")
    return seconds, microseconds


def run_name(path, top):
    """bench/corner[/sample] from spec/BENCH/CORNER/.../run.log."""
    parts = path.relative_to(top).parts[:-1]
    if "spec" in parts:
        parts = parts[parts.index("spec") + 1:]
    return "/".join(parts) or path.parent.name


def collect(top):
    top = Path(top)
    if not top.is_dir():
        raise LogError(f"{top}: no such folder")
    logs = sorted(top.rglob("run.log"))
    if not logs:
        raise LogError(f"{top}: no run.log below")
    rows = []
    for path in logs:
        timing = read_log(path)
        rows.append((run_name(path, top), timing))
    return rows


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
        print(f"{name:<40} {seconds:9.1f} {microseconds:8.3f} {seconds / microseconds:13.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
