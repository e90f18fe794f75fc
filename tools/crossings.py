#!/usr/bin/env python3
# ============================================================================
# crossings.py  shortest benches at the crossings, tables in doc
# ============================================================================
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"
DEVICE_LIST = OUT / "headroom.inc"

# ---- crossings ----
# name, process, supply, temperature, passives, corner, conditions changed
CROSSINGS = [
    ("slow_cold",        "ss", 1.71, -40, "high", "ss_cold",   {}),
    ("fast_hot_low",     "ff", 1.71, 125, "low",  "ff_hot",    {"vdd": "1.71"}),
    ("slow_low_rc_hot",  "ss", 1.71, 125, "low",  "ss_lowrc",  {}),
    ("slow_low_rc_cold", "ss", 1.71, -40, "low",  "ss_lowrc",  {"temp": "-40"}),
    ("fast_high_rc_cold", "ff", 1.89, -40, "high", "ff_highrc", {}),
    ("fast_high_rc_hot", "ff", 1.89, 125, "high", "ff_highrc", {"temp": "125"}),
]

# ---- benches ----
# bench, blocks it stands for, extra conditions, figures for the table
BENCHES = [
    ("ota_ol",    "ota",            {}, ["dc_gain_db", "out_cm_v", "cm_op_diff_mv", "idd_ota_ma"]),
    ("hold_loop", "ota",            {}, ["pm_deg", "ugf_loop_hz", "f180_over_ugf", "noise_estimate_uv"]),
    ("cm_loop",   "cmfb",           {}, ["pm_out_deg", "pm_fs_deg"]),
    ("powerup",   "bias",           {"tramp": "1e-6"}, ["hold_err_pct", "out_cm_err_mv",
                                                         "junction_forward_v"]),
    ("step",      "bootsw, clkgen", {}, ["hold_err_pct", "err_14ns_pct", "stress_v",
                                         "dout_p1e_mv", "tp_dev_mv", "out_cm_err_mv",
                                         "device_stress_v", "junction_forward_v"]),
    ("headroom",  "ota, bias",      {}, []),
]
RON_CROSSING = "slow_cold"
RON_FIGURES = ["ron_flip_ohm", "ron_top_ohm", "ron_reset_ohm", "ron_cmfb_small_ohm",
               "ron_cmfb_large_ohm"]
RON_COLUMNS = [("ron_flip", "Flip gate"), ("ron_top", "Top plate"), ("ron_reset", "Output reset"),
               ("ron_tgs", "CMFB gate 1/2 um"), ("ron_tgl", "CMFB gate 4/8 um")]
PARALLEL = 3

FIGURE = re.compile(r"^\s*(?:\w+\.)?([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
HEADROOM = re.compile(r"^headroom\s+(\S+)\s+([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b(.*)$")
MOS = re.compile(r"^sky130_fd_pr__([np]fet_01v8(?:_lvt|_hvt)?)$")


class CrossingError(Exception):
    pass


# ============================================================================
# Device list of the ota and bias
# ============================================================================
def read_subcircuits(folder):
    """Instances (name, target) of every subcircuit in the netlists."""
    subcircuits = {}
    for path in sorted(Path(folder).glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            text = raw.split("$", 1)[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        current = None
        for line in lines:
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1].lower()
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                targets = [field for field in fields[1:] if "=" not in field]
                subcircuits[current].append((keyword, targets[-1].lower()))
    return subcircuits


def devices(subcircuits, instance, cell, prefix=""):
    """(path, model) of every MOS below one instance."""
    if cell not in subcircuits:
        raise CrossingError(f"no subcircuit {cell} in the netlists")
    found = []
    path = f"{prefix}{instance}"
    for name, target in subcircuits[cell]:
        model = MOS.match(target)
        if model:
            found.append((f"{path}.{name}", model.group(1)))
        elif target in subcircuits:
            found += devices(subcircuits, name, target, path + ".")
    return found


def write_device_list(path):
    subcircuits = read_subcircuits(ROOT / "netlist")
    listed = devices(subcircuits, "xota", "ota") + devices(subcircuits, "xbias", "bias")
    if not listed:
        raise CrossingError("no MOS found in the ota and bias")
    lines = [".control"]
    for device, model in listed:
        handle = f"@m.{device}.msky130_fd_pr__{model}"
        lines.append(f"let margin = {handle}[vds] - {handle}[vdsat]")
        lines.append(f'echo "headroom {device} $&margin"')
    lines += ["quit", ".endc", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return [device for device, _ in listed]


# ============================================================================
# Runs
# ============================================================================
def command_line(bench, crossing, conditions):
    command = ["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", crossing[5],
               "--samples", "0", "--out", str(OUT / bench / crossing[0])]
    for name, value in conditions.items():
        command += ["--at", f"{name}={value}"]
    # an extracted ota has its devices renumbered, so its margins come from the schematic
    if bench == "headroom":
        command.append("--schematic")
    return command


def simulate(bench, crossing, conditions):
    command = command_line(bench, crossing, conditions)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = OUT / bench / crossing[0]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.out").write_text(result.stdout + result.stderr)
    (folder / "signoff.status").write_text(f"{result.returncode}\n")
    return read_run(bench, crossing, conditions)


def run(job, resume):
    bench, crossing, _ = job
    # A run that finished has its status file. One stopped part-way has none and runs again.
    if resume and (OUT / bench / crossing[0] / "signoff.status").is_file():
        return read_run(*job)
    return simulate(*job)


def own_logs(folder, bench):
    """The log of the crossing's own run. A row's own conditions (the noise
    row's 125 C, say) add runs whose folder names are longer."""
    logs = sorted(folder.glob(f"spec/{bench}/*/run.log"), key=lambda log: (len(log.parent.name), log.parent.name))
    return logs[:1]


def read_run(bench, crossing, conditions):
    folder = OUT / bench / crossing[0]
    output = folder / "signoff.out"
    status = folder / "signoff.status"
    if not output.is_file() or not status.is_file():
        raise CrossingError(f"{folder}: no run to read")
    figures, margins, rows, netlists = {}, {}, [], ""
    for line in output.read_text().splitlines():
        if line.startswith("Not a sign-off."):
            kind, _, blocks = line.removeprefix("Not a sign-off.").split(";")[0].strip().partition(" of ")
            netlists = f"{kind} of {', '.join(sorted(blocks.split(', ')))}"
        row = ROW.match(line.strip())
        if row:
            rows.append((row.group(1), row.group(2), row.group(3).strip()))
    for log in own_logs(folder, bench):
        for line in log.read_text(errors="replace").splitlines():
            margin = HEADROOM.match(line.strip())
            if margin:
                margins[margin.group(1)] = float(margin.group(2))
                continue
            figure = FIGURE.match(line)
            if figure:
                figures[figure.group(1)] = float(figure.group(2))
    return {"bench": bench, "crossing": crossing[0],
            "command": " ".join(command_line(bench, crossing, conditions)),
            "status": int(status.read_text()), "figures": figures, "margins": margins,
            "rows": rows, "netlists": netlists, "folder": folder}


def read_sweep(folder):
    files = sorted(folder.glob("spec/ron/*/ron.txt"))
    if not files:
        return []
    table = []
    for line in files[0].read_text().splitlines()[1:]:
        values = [float(field) for field in line.split()]
        if values:
            table.append(values)
    return table


# ============================================================================
# Tables
# ============================================================================
def number(value):
    if value is None:
        return "no value"
    magnitude = abs(value)
    if magnitude >= 1e5:
        return f"{value:.3g}"
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.3f}"
    return f"{value:.4g}"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def write_doc(results, device_names, sweep):
    names = [crossing[0] for crossing in CROSSINGS]
    found = {(result["bench"], result["crossing"]): result for result in results}
    text = [
        ".. Generated by tools/crossings.py (make crossings) from the runs in build/crossings.",
        ".. Do not edit. Run make crossings again after a change to the circuit.",
        "",
        "Ocosh crossings",
        "===============",
        "",
        "1. Crossings",
        "------------",
        "",
        "Each block's shortest bench was run once, outside CI, at the crossings",
        "below. The passives-against-transistors corners ss_lowrc and ff_highrc are",
        "defined in ``crossings/crossings.toml`` only, so the locked corners are",
        "untouched. The crossings are listed below.",
        "",
    ]
    text += list_table(["Crossing", "Process", "VDD (V)", "Temperature (C)", "Passives", "Run as"],
                       [[name, process, f"{vdd:.2f}", str(temp), passives,
                         f"``--corner {corner}" + "".join(f" --at {k}={v}" for k, v in at.items()) + "``"]
                        for name, process, vdd, temp, passives, corner, at in CROSSINGS],
                       [20, 8, 8, 12, 10, 42])

    notes = sorted({result["netlists"] for result in results if result["netlists"]})
    text += ["The netlists that signoff reported for the runs are listed below.", ""]
    text += [f"- {note}" for note in notes] or ["- none reported"]
    text += [""]

    text += ["2. Figures", "----------", "",
             "The figures printed by each bench at each crossing are given below, from",
             "the run at the crossing's own temperature and supply. The runs that a row",
             "adds at its own conditions (noise_estimate at 125 C and both supply ends)",
             "are judged in section 3. A bench that stopped before printing a figure",
             "shows no value.", ""]
    rows = []
    for bench, blocks, _, figures in BENCHES:
        for figure in figures:
            rows.append([f"{bench}.{figure}"] +
                        [number(found[(bench, name)]["figures"].get(figure))
                         if (bench, name) in found else "not run" for name in names])
    text += list_table(["Figure"] + names, rows, [24] + [12] * len(names))

    text += ["3. Rows", "-------", "",
             "The rows of the sign-off configuration that each run judged are summarised",
             "below, with every row that was missed or not measured.", ""]
    rows = []
    for bench, blocks, _, _ in BENCHES:
        for name in names:
            result = found.get((bench, name))
            if result is None:
                continue
            failed = [f"{row} ({status})" for row, status, _ in result["rows"] if status != "met"]
            met = sum(1 for _, status, _ in result["rows"] if status == "met")
            if result["status"] != 0 and not result["rows"]:
                failed.append(f"signoff exited {result['status']}")
            rows.append([bench, blocks, name, str(met), ", ".join(failed) or "none"])
    text += list_table(["Bench", "Blocks", "Crossing", "Rows met", "Rows missed"], rows,
                       [12, 14, 20, 10, 44])

    text += ["4. Drain-source margin", "----------------------", "",
             "VDS - Vdsat (V) of every ota and bias device at the hold-phase operating",
             "point of the headroom bench is given below, from the schematic. Switches",
             "and devices that are off in hold read negative by design.", ""]
    rows = []
    for device in device_names:
        rows.append([f"``{device}``"] +
                    [number(found[("headroom", name)]["margins"].get(device))
                     if ("headroom", name) in found else "not run" for name in names])
    text += list_table(["Device"] + names, rows, [28] + [11] * len(names))

    text += ["5. Switch resistance", "--------------------", "",
             "The on-resistance (ohm) of each mid-rail switch at ss_cold (ss, 1.71 V,",
             "-40 C, high passives) against the level that it passes is given below,",
             "from the ron bench (two DC sweeps with +-10 uA forced through each switch).", ""]
    if sweep:
        rows = [[f"{values[0]:.2f}"] + [number(value) for value in values[1:]] for values in sweep]
        text += list_table(["Level (V)"] + [label for _, label in RON_COLUMNS], rows,
                           [12] + [14] * len(RON_COLUMNS))
    else:
        text += ["The ron bench gave no sweep.", ""]
    ron = found.get(("ron", RON_CROSSING))
    if ron:
        text += ["The worst values over each switch's signal range are listed below.", ""]
        text += list_table(["Figure", "Value (ohm)"],
                           [[figure, number(ron["figures"].get(figure))] for figure in RON_FIGURES],
                           [40, 20])
    DOC.write_text("\n".join(text).rstrip() + "\n")


# ============================================================================
# Command line
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="run the crossings and write doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=PARALLEL, help="simulations at a time")
    parser.add_argument("--tables", action="store_true",
                        help="write the tables from the runs already in build/crossings")
    parser.add_argument("--resume", action="store_true",
                        help="keep the runs that finished in build/crossings and run the rest")
    options = parser.parse_args(argv)

    try:
        device_names = write_device_list(DEVICE_LIST)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    jobs = []
    for crossing in CROSSINGS:
        for bench, _, extra, _ in BENCHES:
            jobs.append((bench, crossing, {**crossing[6], **extra}))
    ron_crossing = next(crossing for crossing in CROSSINGS if crossing[0] == RON_CROSSING)
    jobs.append(("ron", ron_crossing, dict(ron_crossing[6])))

    try:
        if options.tables:
            results = [read_run(*job) for job in jobs]
        else:
            with ThreadPoolExecutor(max_workers=options.jobs) as pool:
                results = list(pool.map(lambda job: run(job, options.resume), jobs))
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    sweep = read_sweep(OUT / "ron" / RON_CROSSING)
    write_doc(results, device_names, sweep)

    # ---- console summary ----
    names = [crossing[0] for crossing in CROSSINGS]
    found = {(result["bench"], result["crossing"]): result for result in results}
    print("VDS - Vdsat (V) of every ota and bias device, hold-phase operating point")
    print(f"{'device':32s}" + "".join(f"{name:>19s}" for name in names))
    for device in device_names:
        print(f"{device:32s}" + "".join(
            f"{number(found[('headroom', name)]['margins'].get(device)):>19s}" for name in names))
    print()
    trouble = 0
    for result in results:
        missed = [f"{row} {status}" for row, status, _ in result["rows"] if status != "met"]
        empty = not result["figures"] and not result["margins"]
        if missed or empty:
            trouble += 1
            print(f"{result['bench']} at {result['crossing']}: "
                  f"{', '.join(missed) or 'no figures'} (see {result['folder']})")
    print(f"crossings: {len(results)} runs, {trouble} with a missed row or no figures; "
          f"tables in {DOC.relative_to(ROOT)}")
    return 1 if trouble else 0


if __name__ == "__main__":
    sys.exit(main())
