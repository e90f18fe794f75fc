# ============================================================================
# sfdr.py  long coherent record of the model and its SFDR
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spectrum  # noqa: E402

RECORD = 4096
CYCLES = 1987
SAMPLE_RATE = 20e6
AMPLITUDE = 0.6
SOURCE_RESISTANCE = 50.0


def is_prime(number):
    return number > 1 and all(number % k for k in range(2, int(math.isqrt(number)) + 1))


def sampled_inputs(count, cycles, amplitude, vcm, resistance, capacitance, phase=0.3):
    """Differential input as Cs holds it when the switches open.

    Each side lags its input through its switch and source, so the held
    level is v - R(v) C dv/dt to first order, with R the resistance at the
    side's own level."""
    n = np.arange(count)
    omega = 2 * math.pi * cycles / count * SAMPLE_RATE
    angle = 2 * math.pi * cycles * n / count + phase
    sides = []
    for sign in (1, -1):
        level = vcm + sign * amplitude / 2 * np.sin(angle)
        rate = sign * amplitude / 2 * omega * np.cos(angle)
        sides.append(level - (SOURCE_RESISTANCE + resistance(level)) * capacitance * rate)
    return sides[0] - sides[1]


def held_record(sampled, held):
    """Held output of each sample through a held(level) function on a grid."""
    grid = np.linspace(-1.02 * AMPLITUDE, 1.02 * AMPLITUDE, 241)
    values = np.array([held(level) for level in grid])
    return np.interp(sampled, grid, values)


def sfdr_dbc(record, cycles):
    return spectrum.sfdr_dbc(record, cycles)
