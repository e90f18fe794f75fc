#!/usr/bin/env python3
# ============================================================================
# spectrum.py  SFDR and tone amplitude of held samples
# ============================================================================
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

SAMPLE_FILE = "held.txt"
RECORD = 64
FUNDAMENTAL_BIN = 31

# ---- expected fundamental ----
# A 0.6 V peak differential input at 31/64 of 20 MS/s. Each side tracks it
# through one RC, the 50 ohm bench source, the input switch and the top-plate
# switch in series with Cs (the VCM node carries no differential current),
# so the sampled amplitude is A / sqrt(1 + (2 pi f R C)^2). The switches are
# taken at their ss_cold resistances (41 ohm and 1.1 kohm), which bounds the
# loss at every corner.
FULL_AMPLITUDE = 0.6
HOLD_ERROR_LIMIT = 1.2e-3
INPUT_FREQUENCY = 31 / 64 * 20e6
INPUT_RESISTANCE = 50.0 + 41.0 + 1100.0
SAMPLING_CAPACITANCE = 1e-12


class SampleError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================
def read_samples(path, count):
    """Last column of an ngspice wrdata file, exactly count rows."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: no sample file")

    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            # wr_vecnames puts one line of names on top
            if number == 1 and not values:
                continue
            raise SampleError(f"{path}:{number}: not a number: {line.strip()!r}")
        values.append(row[-1])

    samples = np.array(values)
    if len(samples) != count:
        raise SampleError(f"{path}: {len(samples)} samples, the record needs {count}")
    if not np.all(np.isfinite(samples)):
        raise SampleError(f"{path}: a sample is not finite")
    return samples


# ============================================================================
# Spectrum
# ============================================================================
def amplitudes(samples):
    """Peak amplitude of each bin from DC to Nyquist, no window."""
    count = len(samples)
    spectrum = np.abs(np.fft.rfft(samples)) / count
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def tone_amplitude(samples, tone_bin):
    spectrum = amplitudes(samples)
    if not 0 < tone_bin < len(spectrum):
        raise SampleError(f"bin {tone_bin} is outside 1 to {len(spectrum) - 1}")
    return float(spectrum[tone_bin])


def largest_spur(samples, fundamental_bin):
    spectrum = amplitudes(samples)
    if not 0 < fundamental_bin < len(spectrum):
        raise SampleError(f"bin {fundamental_bin} is outside 1 to {len(spectrum) - 1}")
    others = spectrum.copy()
    others[0] = 0.0
    others[fundamental_bin] = 0.0
    spur_bin = int(np.argmax(others))
    return spur_bin, float(others[spur_bin])


def track_loss(amplitude, frequency, resistance, capacitance):
    """Amplitude lost by a single-pole RC at frequency."""
    corner = 2.0 * math.pi * frequency * resistance * capacitance
    return amplitude * (1.0 - 1.0 / math.sqrt(1.0 + corner * corner))


def allowed_deviation(amplitude=FULL_AMPLITUDE):
    loss = track_loss(amplitude, INPUT_FREQUENCY, INPUT_RESISTANCE, SAMPLING_CAPACITANCE)
    return HOLD_ERROR_LIMIT + loss


def check_fundamental(samples, fundamental_bin, expected=FULL_AMPLITUDE):
    """Fundamental amplitude, which must lie within the allowed deviation of expected."""
    fundamental = tone_amplitude(samples, fundamental_bin)
    allowed = allowed_deviation(expected)
    if abs(fundamental - expected) > allowed:
        raise SampleError(f"fundamental {fundamental:.6g} V is more than {allowed * 1e3:.3g} mV "
                          f"from {expected:g} V")
    return fundamental


def sfdr_dbc(samples, fundamental_bin):
    fundamental = tone_amplitude(samples, fundamental_bin)
    _, spur = largest_spur(samples, fundamental_bin)
    if fundamental <= 0.0:
        raise SampleError("no fundamental")
    # a spotless record gives an infinite ratio, so floor the spur at 1e-15 V
    return 20.0 * math.log10(fundamental / max(spur, 1e-15))


# ============================================================================
# Command line
# ============================================================================
def arguments(argv):
    parser = argparse.ArgumentParser(description="SFDR or tone level of a held-sample record")
    parser.add_argument("--file", help=f"sample file (default {SAMPLE_FILE} in $SIGNOFF_DIR or here)")
    parser.add_argument("--record", type=int, default=RECORD, help="samples in the record")
    parser.add_argument("--bin", type=int, default=FUNDAMENTAL_BIN, help="bin of the fundamental")
    parser.add_argument("--amplitude", type=float, default=FULL_AMPLITUDE,
                        help=f"expected fundamental, peak volts (default {FULL_AMPLITUDE})")
    parser.add_argument("--tone", type=int, help="print the amplitude at this bin instead")
    parser.add_argument("--reference", type=float,
                        help="with --tone, also print rej_db against this amplitude (V)")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(options.file) if options.file else folder / SAMPLE_FILE

    try:
        samples = read_samples(path, options.record)
        if options.tone is not None:
            level = tone_amplitude(samples, options.tone)
            print(f"tone_v = {level:.6g}")
            if options.reference is not None:
                print(f"rej_db = {20.0 * math.log10(options.reference / max(level, 1e-15)):.2f}")
        else:
            fundamental = tone_amplitude(samples, options.bin)
            print(f"fundamental_v = {fundamental:.6g}")
            check_fundamental(samples, options.bin, options.amplitude)
            spur_bin, _ = largest_spur(samples, options.bin)
            print(f"sfdr_dbc = {sfdr_dbc(samples, options.bin):.2f}")
            print(f"sfdr_spur_bin = {spur_bin}")
    except SampleError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
