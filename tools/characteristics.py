#!/usr/bin/env python3
# ============================================================================
# characteristics.py  datasheet table from a sign-off run
# ============================================================================
import argparse
import csv
import hashlib
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ocosh.toml"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
STRETCH_NOTE = re.compile(r"^stretch row (\S+), ([^:]+)")

# ---- source of each kind of bench ----
MODEL_SOURCE = "model"
COMMAND_SOURCES = {
    "logic": "RTL",
    "flow":  "routed layout",
}


class RunError(Exception):
    pass


# ============================================================================
# Configuration
# ============================================================================
def read_config(path):
    """Rows, corners, benches and extracted cells of a configuration and its includes."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {error}")

    rows, corners, benches, extracted = [], {}, {}, set()
    sources = [(path, config, True)]
    include = config.get("include")
    for name in ([include] if isinstance(include, str) else include or []):
        included = ROOT / name if not Path(name).is_absolute() else Path(name)
        try:
            sources.insert(0, (included, tomllib.loads(included.read_text()), False))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RunError(f"{included}: {error}")

    for _, table, own in sources:
        for row in table.get("spec", []):
            rows.append(dict(row, own=own))
        for corner in table.get("corner", []):
            corners[corner["name"]] = corner
        for bench in table.get("bench", []):
            benches[bench["name"]] = bench
        for cell in table.get("cell", []):
            if cell.get("layout") and cell.get("parasitics"):
                extracted.add(cell["name"])
    return rows, corners, benches, extracted


def source_of(row, benches, extracted):
    bench_name = row["figure"].split(".")[0]
    if bench_name == "model":
        return MODEL_SOURCE
    if bench_name in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench_name]
    bench = benches.get(bench_name)
    if bench is None:
        return f"no bench {bench_name}"
    cells = bench.get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    drawn = sorted(extracted.intersection(cells))
    if cells == ["ctrl"]:
        return "schematic (ctrl gate netlist on transistors)"
    if drawn:
        return f"extracted {', '.join(drawn)} (C only), other blocks schematic"
    return "schematic"


# ============================================================================
# Run
# ============================================================================
def read_values(path):
    """{row: [(where, value, unit)]} from a sign-off run's spec/values.csv."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: {error}")

    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != COLUMNS:
        raise RunError(f"{path}: header {header}, expected {','.join(COLUMNS)}")

    values = {}
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise RunError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        row, where, value, unit, _ = fields
        try:
            number_value = float(value)
        except ValueError:
            raise RunError(f"{path}:{number}: value {value!r} is not a number")
        if number_value != number_value or not row or not where:
            raise RunError(f"{path}:{number}: incomplete line")
        values.setdefault(row, []).append((where, number_value, unit))
    return values


def read_report(path):
    """Spec items by row name, and the run's identity."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        identity = {
            "version": report["version"],
            "verdict": report["verdict"],
            "inputs": hashlib.sha256(json.dumps(report["inputs"], sort_keys=True).encode())
                      .hexdigest()[:12],
        }
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RunError(f"{path}: {error}")
    except (KeyError, TypeError) as error:
        raise RunError(f"{path}: no {error} in the report")
    try:
        found = {item["name"]: item for item in items}
    except (KeyError, TypeError):
        raise RunError(f"{path}: a spec item has no name")

    # stretch rows gate nothing, so the report keeps them among the notes
    for note in report["checks"]["spec"].get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            found[match.group(1)] = {"name": match.group(1), "status": "stretch",
                                     "text": match.group(2)}
    return found, identity


# ============================================================================
# Worst and typical
# ============================================================================
def worst(row, entries):
    """(where, value, side) of the entry farthest outside or nearest to the limit.

    side is 'lower' or 'upper' for a two-sided row and None otherwise.
    Ties keep the first entry in file order.
    """
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise RunError(f"{row['name']}: no min and no max")

    best = None
    for where, value, _ in entries:
        margins = []
        if low is not None:
            margins.append((value - low, "lower"))
        if high is not None:
            margins.append((high - value, "upper"))
        margin, side = min(margins, key=lambda pair: pair[0])
        if best is None or margin < best[0]:
            best = (margin, where, value, side)
    _, where, value, side = best
    return where, value, side if (low is not None and high is not None) else None


STATISTIC = re.compile(r"^(\S+),\s+(\S+ of \d+ samples)$")


def corner_of(where):
    """Corner name of a run, also of a statistic such as 'tt, 3sigma of 32 samples'."""
    return where.split()[0].rstrip(",")


def typical(entries):
    """tt values: one number, or the range of several (samples, conditions)."""
    found = [value for where, value, _ in entries if corner_of(where) == "tt"]
    if not found:
        return None
    return min(found), max(found), len(found)


# ============================================================================
# Formatting
# ============================================================================
def number(value):
    return f"{value:.5g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == high:
            return f"exactly {number(low)}{unit}"
        return f"{number(low)} to {number(high)}{unit}"
    if low is not None:
        return f">= {number(low)}{unit}"
    return f"<= {number(high)}{unit}"


CONDITION_UNITS = {"temp": ("C", 1.0), "vdd": ("V", 1.0), "tramp": ("us", 1e-6),
                   "ftone": ("MHz", 1e6)}


def conditions(where, corners, row, count_by_corner):
    """Corner, its process, supply and temperature, with any at-values put in."""
    statistic = STATISTIC.match(where)
    tokens = [statistic.group(1)] if statistic else where.split()
    corner_name = tokens[0]
    corner = corners.get(corner_name)
    if corner is None:
        raise RunError(f"{row['name']}: unknown corner in {where!r}")

    settings = {"vdd": corner.get("vdd"), "temp": corner.get("temp")}
    extra, sample = [], None
    index = 1
    while index < len(tokens):
        token = tokens[index]
        if token == "sample" and index + 1 < len(tokens):
            sample = tokens[index + 1]
            index += 2
            continue
        key, _, text = token.partition("=")
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{row['name']}: condition {token!r} in {where!r}")
        if key in ("vdd", "temp"):
            settings[key] = value
        else:
            unit, scale = CONDITION_UNITS.get(key, ("", 1.0))
            extra.append(f"{key} {number(value / scale)}{(' ' + unit) if unit else ''}")
        index += 1

    parts = [f"{corner_name} ({corner.get('process', '?')}, {number(settings['vdd'])} V, "
             f"{number(settings['temp'])} C)"]
    parts += extra
    if sample is not None:
        parts.append(f"sample {sample} of {count_by_corner.get(corner_name, '?')}")
    if statistic:
        parts.append(statistic.group(2))
    return ", ".join(parts)


def row_label(row):
    marks = []
    if row.get("stretch"):
        marks.append("stretch")
    if row["own"]:
        marks.append("own")
    return row["name"] + (f" ({', '.join(marks)})" if marks else "")


STATUS = {"pass": "met", "fail": "not met", "open": "open", "n/a": "not judged"}


def status_text(item):
    if item is None:
        return "not in the report"
    if item.get("status") == "stretch":
        return "stretch, " + ("met" if item["text"].startswith("met") else item["text"])
    status = STATUS.get(item.get("status"), item.get("status", "?"))
    if item.get("status") == "fail" and item.get("pending"):
        status = "not met, pending"
    return status


# ============================================================================
# Table
# ============================================================================
def build_rows(rows, corners, benches, extracted, values, items, run_name):
    known = {row["name"] for row in rows}
    unknown = sorted(set(values) - known)
    if unknown:
        raise RunError(f"values for rows the configuration does not have: {', '.join(unknown)}")

    table = []
    for row in rows:
        entries = values.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        unit = f" {row['unit']}" if row.get("unit") else ""
        source = source_of(row, benches, extracted)
        status = status_text(items.get(row["name"]))
        if not entries:
            table.append([row_label(row), limit_text(row), "not measured", "not measured",
                          "", source, "", status])
            continue

        for where, _, entry_unit in entries:
            if entry_unit != row.get("unit", "") and entry_unit:
                raise RunError(f"{row['name']}: unit {entry_unit!r} at {where}, "
                               f"the row is in {row.get('unit')!r}")
        count_by_corner = {}
        for where, _, _ in entries:
            corner_name = corner_of(where)
            if "sample" in where.split():
                count_by_corner[corner_name] = count_by_corner.get(corner_name, 0) + 1
        # a sampled row at several conditions has that many samples per condition
        for corner_name in count_by_corner:
            conditions_seen = {re.sub(r"sample \d+", "", where).strip() for where, _, _ in entries
                               if corner_of(where) == corner_name}
            count_by_corner[corner_name] //= max(len(conditions_seen), 1)

        where, value, side = worst(row, entries)
        at = conditions(where, corners, row, count_by_corner)
        if side is not None:
            at += f", nearest the {side} limit"
        typical_range = typical(entries)
        if typical_range is None:
            typical_value = "no tt run"
        elif typical_range[2] == 1:
            typical_value = number(typical_range[0]) + unit
        else:
            typical_value = (f"{number(typical_range[0])} to {number(typical_range[1])}{unit} "
                             f"({typical_range[2]} runs)")
        runs = f"{bench}, {run_name}, {len(entries)} run{'s' if len(entries) > 1 else ''}"
        table.append([row_label(row), limit_text(row), number(value) + unit, typical_value, at,
                      source, runs, status])
    return table


HEADINGS = ["Row", "Limit", "Worst", "Typical (tt)", "Worst at", "Source", "Run", "Status"]


def render(table, folder, identity, run_name):
    lines = [
        ".. Generated by tools/characteristics.py (make characteristics); do not edit.",
        f".. Run: {run_name}, {folder}, signoff {identity['version']}, verdict "
        f"{identity['verdict']}, inputs {identity['inputs']}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 16 10 10 12 20 14 12 6",
        "",
    ]
    for cells in [HEADINGS] + table:
        for position, cell in enumerate(cells):
            lead = "   * - " if position == 0 else "     - "
            lines.append((lead + cell.replace("|", "\\|")).rstrip())
    lines += ["", f"Run {run_name}: the sign-off run in ``{folder}`` (signoff "
              f"{identity['version']}, verdict {identity['verdict']}, inputs digest "
              f"{identity['inputs']})."]
    return "\n".join(lines) + "\n"


# ============================================================================
# Command line
# ============================================================================
def generate(folder, config, run_name):
    folder = Path(folder)
    rows, corners, benches, extracted = read_config(config)
    values = read_values(folder / "spec" / "values.csv")
    items, identity = read_report(folder / "report.json")
    table = build_rows(rows, corners, benches, extracted, values, items, run_name)
    return render(table, folder, identity, run_name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="electrical characteristics table of a sign-off run")
    parser.add_argument("run", nargs="?", default="build/signoff/ocosh",
                        help="folder of the sign-off run (default build/signoff/ocosh)")
    parser.add_argument("--config", default=str(ROOT / CONFIG), help="sign-off configuration")
    parser.add_argument("--name", default="sign-off run", help="name of the run in the table")
    parser.add_argument("--out", help="file to write (default: print)")
    options = parser.parse_args(argv)

    try:
        text = generate(options.run, options.config, options.name)
    except RunError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    if options.out:
        Path(options.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
