#!/usr/bin/env python3
# ============================================================================
# plots.py  datasheet curves from signoff sim runs
# ============================================================================
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spectrum  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONFIG = "signoff/ocosh.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
HOLD_LIMIT_MV = 1.2
POWERUP_CORNER = "tt"
POWERUP_RAMP = "1e-8"

# ---- runs ----
#  bench        corner          --at
RUNS = [
    ("sfdr",      "tt",           None),
    *[("step",    corner,         None) for corner in CORNERS],
    ("hold_loop", "tt",           None),
    ("hold_loop", "ss_hot",       None),
    ("powerup",   POWERUP_CORNER, f"tramp={POWERUP_RAMP}"),
]


class PlotError(Exception):
    pass


def run_folder(out, bench, corner, at):
    name = f"{bench}_{corner}"
    if at:
        name += "_" + at.replace("=", "_")
    return out / name


# ============================================================================
# Simulation
# ============================================================================
def simulate(out, bench, corner, at):
    folder = run_folder(out, bench, corner, at)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder), "-j", "1"]
    if at:
        command += ["--at", at]
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(str(folder) + ".log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return folder, result.returncode


def simulate_all(out, jobs, skip=(), only=None):
    failed = []
    runs = [run for run in RUNS if run[0] not in skip and (not only or run[0] in only)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, out, bench, corner, at) for bench, corner, at in runs]
        for future in futures:
            folder, code = future.result()
            status = "done" if code == 0 else f"exit {code}"
            print(f"plots: {folder.name}: {status}", flush=True)
            if code != 0:
                failed.append(folder.name)
    return failed


# ============================================================================
# Reading
# ============================================================================
def wave_file(out, bench, corner, at, name, run=None):
    """The wave file of one run; run names it where the bench sweeps conditions."""
    folder = run_folder(out, bench, corner, at)
    if run:
        path = folder / "spec" / bench / run / name
        if not path.is_file():
            raise PlotError(f"{path}: no such file")
        return path
    found = sorted(folder.rglob(name))
    if len(found) != 1:
        raise PlotError(f"{folder}: {len(found)} files named {name}, expected one")
    return found[0]


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: {error}")
    if not lines:
        raise PlotError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PlotError(f"{path}: {error}")
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 2:
        raise PlotError(f"{path}: {table.shape} values under {len(header)} names")
    return {name: table[:, header.index(name)] for name in names}


def falling_edges(time, level, threshold):
    above = level > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    return [np.interp(threshold, [level[i + 1], level[i]], [time[i + 1], time[i]]) for i in index]


def rising_edge(time, level, threshold):
    above = level > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if len(index) == 0:
        return None
    i = index[0]
    return float(np.interp(threshold, [level[i], level[i + 1]], [time[i], time[i + 1]]))


# ============================================================================
# Figures
# ============================================================================
def step_settling(out, target):
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for corner in CORNERS:
        path = wave_file(out, "step", corner, None, "step_wave.txt")
        data = read_columns(path, ["time", "vout", "vin", "v(clk)", "v(rdy)"])
        time = data["time"]
        half = data["v(clk)"].max() / 2
        ready = rising_edge(time, data["v(rdy)"], half)
        if ready is None:
            raise PlotError(f"{path}: RDY never rises")
        starts = [edge for edge in falling_edges(time, data["v(clk)"], half) if edge > ready][:3]
        if len(starts) != 3:
            raise PlotError(f"{path}: {len(starts)} holds after RDY, expected 3")

        # error of each judged hold against the input sampled at its edge
        pieces_time, pieces_error = [], []
        for start in starts:
            window = (time >= start) & (time <= start + 24.5e-9)
            sampled = np.interp(start, time, data["vin"])
            pieces_time += [(time[window] - starts[0]) * 1e9, [np.nan]]
            pieces_error += [(data["vout"][window] - sampled) * 1e3, [np.nan]]
        axes.plot(np.concatenate(pieces_time), np.concatenate(pieces_error), linewidth=0.9, label=corner)

    for number in range(3):
        axes.axvspan(number * 50 + 18, number * 50 + 24.5, color="0.9", zorder=0)
    axes.axhline(HOLD_LIMIT_MV, color="k", linewidth=0.7, linestyle="--")
    axes.axhline(-HOLD_LIMIT_MV, color="k", linewidth=0.7, linestyle="--")
    axes.set_ylim(-3 * HOLD_LIMIT_MV, 3 * HOLD_LIMIT_MV)
    axes.set_xlabel("time from the first judged hold edge (ns)")
    axes.set_ylabel("held output - sampled input (mV)")
    axes.legend(fontsize=8, ncol=5, loc="lower right")
    axes.grid(linewidth=0.3)
    save(figure, target)


def sfdr_spectrum(out, target, held=None):
    path = Path(held) if held else wave_file(out, "sfdr", "tt", None, "held.txt")
    samples = spectrum.read_samples(path, spectrum.RECORD)
    levels = spectrum.amplitudes(samples)
    fundamental = levels[spectrum.FUNDAMENTAL_BIN]
    dbc = 20 * np.log10(np.maximum(levels, 1e-15) / fundamental)
    frequency = np.arange(len(levels)) * 20.0 / spectrum.RECORD

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.vlines(frequency[1:], -160, dbc[1:], linewidth=1.2)
    axes.plot(frequency[1:], dbc[1:], "o", markersize=2.5)
    axes.axhline(-60, color="k", linewidth=0.7, linestyle="--")
    axes.set_ylim(-160, 5)
    axes.set_xlim(0, 10)
    axes.set_xlabel("frequency (MHz), 64 held samples at 20 MS/s")
    axes.set_ylabel("level (dBc)")
    axes.grid(linewidth=0.3)
    save(figure, target)


def hold_noise(out, target):
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner in ["tt", "ss_hot"]:
        # hold_loop also runs the noise row's 125 C conditions, and the plain corner is drawn
        path = wave_file(out, "hold_loop", corner, None, "noise_density.txt", run=corner)
        data = read_columns(path, ["frequency", "onoise_spectrum"])
        axes.loglog(data["frequency"], data["onoise_spectrum"] * 1e9, label=corner)
    axes.axvline(1e6, color="k", linewidth=0.7, linestyle="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential output noise (nV/rtHz)")
    axes.legend(fontsize=8)
    axes.grid(which="both", linewidth=0.3)
    save(figure, target)


def powerup(out, target):
    at = f"tramp={POWERUP_RAMP}"
    path = wave_file(out, "powerup", POWERUP_CORNER, at, "powerup_wave.txt")
    names = ["time", "v(vdd)", "v(xdut.en_bias)", "v(xdut.run)", "v(rdy)", "v(clk)", "v(outp)", "v(outn)"]
    data = read_columns(path, names)
    time = data["time"] * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [1, 1.4]})
    offsets = {"v(vdd)": 6, "v(xdut.en_bias)": 4, "v(xdut.run)": 2, "v(rdy)": 0}
    labels = {"v(vdd)": "VDD", "v(xdut.en_bias)": "EN_BIAS", "v(xdut.run)": "RUN", "v(rdy)": "RDY"}
    for name, offset in offsets.items():
        upper.plot(time, data[name] + offset, linewidth=0.9)
        upper.text(time[-1] * 1.01, offset + 0.4, labels[name], fontsize=8, va="center")
    upper.set_yticks([])
    upper.set_ylabel("1.8 V each")
    lower.plot(time, data["v(outp)"], linewidth=0.6, label="OUTP")
    lower.plot(time, data["v(outn)"], linewidth=0.6, label="OUTN")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("output (V)")
    lower.legend(fontsize=8, loc="lower right")
    lower.grid(linewidth=0.3)
    upper.set_xlim(0, time[-1])
    save(figure, target)


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)
    size = target.stat().st_size
    print(f"plots: {target}: {size // 1024} kB")
    if size > 150_000:
        raise PlotError(f"{target}: {size} bytes, keep it under about 100 kB")


FIGURES = [
    ("step_settling.png", step_settling),
    ("sfdr_spectrum.png", sfdr_spectrum),
    ("hold_noise.png",    hold_noise),
    ("powerup.png",       powerup),
]


# ============================================================================
# Command line
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="run the datasheet's benches and draw its curves")
    parser.add_argument("--out", default="build/plots", help="folder of the runs")
    parser.add_argument("--jobs", "-j", type=int, default=3, help="simulations at once")
    parser.add_argument("--no-sim", action="store_true", help="draw from the runs already in --out")
    parser.add_argument("--figures", default="doc", help="folder of the PNGs")
    parser.add_argument("--held", help="held.txt of another sfdr run, in place of simulating sfdr")
    parser.add_argument("--only", nargs="+", help="simulate these benches alone")
    options = parser.parse_args(argv)
    out = (ROOT / options.out).resolve()

    # A failed run leaves its figure undrawn, and the others are still drawn.
    errors = 0
    if not options.no_sim:
        failed = simulate_all(out, options.jobs, skip={"sfdr"} if options.held else set(),
                              only=options.only)
        if failed:
            print(f"plots: failed runs: {' '.join(failed)}", file=sys.stderr)
            errors += len(failed)

    for name, draw in FIGURES:
        try:
            if draw is sfdr_spectrum:
                draw(out, ROOT / options.figures / name, options.held)
            else:
                draw(out, ROOT / options.figures / name)
        except (PlotError, spectrum.SampleError, OSError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            errors += 1
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
