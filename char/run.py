#!/usr/bin/env python3
# ============================================================================
# run.py  gm/ID, inverter and switch tables from ngspice
# ============================================================================
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
TABLES = HERE / "tables"
WORK = Path(os.environ.get("CHAR_WORK", ROOT / "build" / "char"))
LIMITS = ROOT / "signoff" / "ocosh.limits.toml"

# ============================================================================
# Devices and grids
# ============================================================================
DEVICES = {
    "nfet_01v8":     {"sign": 1,  "lengths": [0.15, 0.35, 0.5, 1.0]},
    "nfet_01v8_lvt": {"sign": 1,  "lengths": [0.15, 0.35, 0.5, 1.0]},
    "pfet_01v8":     {"sign": -1, "lengths": [0.15, 0.35, 0.5, 1.0]},
    "pfet_01v8_lvt": {"sign": -1, "lengths": [0.35, 0.5, 1.0]},
}
GM_ID_GRID = np.arange(4.0, 27.0, 1.0)
VGS_STEP = 0.005
SWITCHES = ["nlvt_body_source", "nlvt_body_ground", "nfet_body_ground",
            "plvt_well_source", "plvt_well_supply", "tg_lvt_body_source"]
INVERTER_CELLS = [(wn, fanout, load)
                  for wn in (0.42, 1.0, 2.0, 4.0)
                  for fanout, load in ((1, 0), (2, 0), (4, 0), (8, 0), (1, 30))]
PARALLEL = 2


def fail(message):
    print(f"char: {message}", file=sys.stderr)
    sys.exit(1)


def corners():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {c["name"]: c for c in limits["corner"]}


def library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    lib = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        fail(f"no model library under PDK_ROOT ({lib})")
    return lib


def corner_note(corner):
    # MOS-only decks, so the corner's res/cap setting does not enter them
    return (f"corner {corner['name']} (process {corner['process']}, "
            f"{corner['vdd']} V, {corner['temp']} C)")


# ============================================================================
# Running decks
# ============================================================================
def fill(template, fields):
    text = (HERE / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = sorted(set(re.findall(r"@[A-Z]+@", text)))
    if leftover:
        fail(f"{template}: unfilled fields {leftover}")
    return text


# same start-up settings as the sign-off runs with this kit
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run_deck(job):
    folder, deck_text = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        return f"{folder}: ngspice failed (see ngspice.log)"
    return None


def read_wrdata(path, columns):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"{path}: {error}")
    if data.shape[1] != columns + 1 or len(data) < 3:
        fail(f"{path}: expected {columns + 1} columns, got shape {data.shape}")
    return data


# ============================================================================
# gm/ID tables
# ============================================================================
def gmid_rows(data, length, vds):
    vgs, drain, gm, gds, cgg, vdsat = (np.abs(data[:, k]) for k in range(6))
    keep = drain > 1e-12
    vgs, drain, gm, gds, cgg, vdsat = (a[keep] for a in (vgs, drain, gm, gds, cgg, vdsat))
    gm_id = gm / drain

    # strong-inversion branch only, where gm/ID falls with VGS
    start = int(np.argmax(gm_id))
    branch = slice(start, None)
    x = gm_id[branch][::-1]
    rows = []
    for target in GM_ID_GRID:
        if target < x[0] or target > x[-1]:
            continue

        def at(values):
            return float(np.interp(target, x, values[branch][::-1]))

        id_w = at(drain) / 5.0 * 1e6
        gain = at(gm / gds)
        ft = at(gm / (2 * math.pi * cgg)) / 1e9
        rows.append((length, vds, target, id_w, gain, ft, at(vdsat), at(vgs)))
    return rows


def gmid_jobs(lib, corner):
    jobs = []
    for device, spec in DEVICES.items():
        for length in spec["lengths"]:
            fields = {
                "LIB": lib, "PROCESS": corner["process"], "TEMP": corner["temp"],
                "DEVICE": f"sky130_fd_pr__{device}", "L": length, "SIGN": spec["sign"],
                "VGMAX": 1.8 * spec["sign"], "VGSTEP": VGS_STEP * spec["sign"],
            }
            folder = WORK / corner["name"] / f"gmid_{device}_l{length}"
            jobs.append((folder, fill("gmid.sp", fields)))
    return jobs


def write_gmid(corner):
    header = ("l_um", "vds_v", "gm_id", "id_w_ua_um", "gm_gds", "ft_ghz", "vdsat_v", "vgs_v")
    for device, spec in DEVICES.items():
        rows = []
        for length in spec["lengths"]:
            folder = WORK / corner["name"] / f"gmid_{device}_l{length}"
            for vds, name in ((0.6, "gmid_vds06.txt"), (0.9, "gmid_vds09.txt")):
                found = gmid_rows(read_wrdata(folder / name, 5), length, vds)
                if not found:
                    fail(f"{folder / name}: no point on the gm/ID grid")
                rows += found
        path = TABLES / f"gmid_{device}_{corner['name']}.csv"
        with open(path, "w") as out:
            out.write(f"# made by char/run.py from char/gmid.sp, {corner_note(corner)}\n")
            out.write(f"# sky130_fd_pr__{device}, W = 5 um, nf = 1, VSB = 0, |VDS| as listed, "
                      "ID/W per um of width, fT = gm / (2 pi Cgg)\n")
            out.write(",".join(header) + "\n")
            for row in rows:
                out.write(f"{row[0]:g},{row[1]:g},{row[2]:.0f},{row[3]:.4g},"
                          f"{row[4]:.4g},{row[5]:.4g},{row[6]:.4f},{row[7]:.4f}\n")


# ============================================================================
# Inverter and switch tables
# ============================================================================
def inverter_job(lib, corner):
    fields = {"LIB": lib, "PROCESS": corner["process"], "TEMP": corner["temp"],
              "VDD": corner["vdd"]}
    return (WORK / corner["name"] / "inverter", fill("inverter.sp", fields))


def switch_job(lib, corner):
    fields = {"LIB": lib, "PROCESS": corner["process"], "TEMP": corner["temp"],
              "VDD": corner["vdd"], "LEVMAX": round(corner["vdd"] - 0.2, 3)}
    return (WORK / corner["name"] / "switch", fill("switch.sp", fields))


def write_inverter(corner):
    log = (WORK / corner["name"] / "inverter" / "ngspice.log").read_text()
    found = {m.group(1): float(m.group(2)) for m in
             re.finditer(r"^(t\w+_\d\d)\s*=\s*([-+.\deE]+)", log, re.M)}
    path = TABLES / f"inverter_{corner['name']}.csv"
    with open(path, "w") as out:
        out.write(f"# made by char/run.py from char/inverter.sp, {corner_note(corner)}\n")
        out.write("# L = 0.15 um, Wp = 2 Wn, delay from input to output at VDD/2, "
                  "edges 10 to 90 %, load = fanout copies plus load_ff\n")
        out.write("wn_um,wp_um,fanout,load_ff,tpd_rise_ps,tpd_fall_ps,t_rise_ps,t_fall_ps\n")
        for index, (wn, fanout, load) in enumerate(INVERTER_CELLS, start=1):
            keys = [f"{name}_{index:02d}" for name in ("tpd_rise", "tpd_fall", "t_rise", "t_fall")]
            missing = [key for key in keys if key not in found]
            if missing:
                fail(f"inverter at {corner['name']}: no measurement {missing}")
            times = [found[key] * 1e12 for key in keys]
            out.write(f"{wn:g},{2 * wn:g},{fanout},{load}," + ",".join(f"{t:.1f}" for t in times) + "\n")


def write_switch(corner):
    data = read_wrdata(WORK / corner["name"] / "switch" / "switch.txt", len(SWITCHES))
    path = TABLES / f"switch_{corner['name']}.csv"
    with open(path, "w") as out:
        out.write(f"# made by char/run.py from char/switch.sp, {corner_note(corner)}\n")
        out.write("# Ron in ohm of a 10 um switch passing 10 mV at the level, NMOS gate at VDD, "
                  "PMOS gate at 0 V, nlvt L = 0.15 um, plvt L = 0.35 um\n")
        out.write("level_v," + ",".join(f"ron_{name}" for name in SWITCHES) + "\n")
        for row in data:
            ron = [0.01 / abs(i) if abs(i) > 1e-15 else float("inf") for i in row[1:]]
            out.write(f"{row[0]:.2f}," + ",".join(f"{r:.4g}" for r in ron) + "\n")


# ============================================================================
# Main
# ============================================================================
def main():
    lib = library()
    table = corners()
    chosen = sys.argv[1:] or list(table)
    unknown = [name for name in chosen if name not in table]
    if unknown:
        fail(f"unknown corner {unknown}")

    jobs = []
    for name in chosen:
        corner = table[name]
        jobs += gmid_jobs(lib, corner)
        jobs += [inverter_job(lib, corner), switch_job(lib, corner)]

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        errors = [e for e in pool.map(run_deck, jobs) if e]
    if errors:
        fail("\n".join(errors))

    TABLES.mkdir(exist_ok=True)
    for name in chosen:
        write_gmid(table[name])
        write_inverter(table[name])
        write_switch(table[name])
    print(f"char: tables for {', '.join(chosen)} in {TABLES.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
