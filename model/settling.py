# ============================================================================
# settling.py  loop-gain fit, closed-loop poles, slewing and step error
# ============================================================================
import math

import numpy as np


class FitError(Exception):
    pass


# ============================================================================
# Loop gain as N(s)/D(s)
# ============================================================================
def fit_loop_gain(frequency, gain, zeros, poles, scale, iterations=30):
    """Sanathanan-Koerner fit of T(s) = N(s)/D(s) with D(0) = 1.

    Coefficients are returned in ascending powers of s / (2 pi scale), so the
    fit stays well conditioned across nine decades."""
    x = 1j * np.asarray(frequency) / scale
    gain = np.asarray(gain, dtype=complex)
    weight = 1.0 / np.abs(gain)

    for _ in range(iterations):
        # N(x) - T x D1(x) = T, with D = 1 + D1
        columns = [x ** k for k in range(zeros + 1)]
        columns += [-gain * x ** k for k in range(1, poles + 1)]
        matrix = np.array(columns).T * weight[:, None]
        target = gain * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        right = np.concatenate([target.real, target.imag])
        solution, *_ = np.linalg.lstsq(stacked, right, rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1.0 / (np.abs(np.polyval(denominator[::-1], x)) * np.abs(gain))
    return numerator, denominator


def evaluate(numerator, denominator, frequency, scale):
    x = 1j * np.asarray(frequency) / scale
    return np.polyval(numerator[::-1], x) / np.polyval(denominator[::-1], x)


def fit_error(numerator, denominator, frequency, gain, scale):
    """Largest relative error of the fit over the given points."""
    model = evaluate(numerator, denominator, frequency, scale)
    return float(np.max(np.abs(model - gain) / np.abs(gain)))


def unity_frequency(frequency, gain):
    """First crossing of |T| = 1, interpolated in log-log."""
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError("the loop gain does not cross 0 dB inside the sweep")
    k = below[0]
    f1, f2 = math.log(frequency[k - 1]), math.log(frequency[k])
    m1, m2 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    return math.exp(f1 + (0.0 - m1) * (f2 - f1) / (m2 - m1))


# ============================================================================
# Closed loop
# ============================================================================
class ClosedLoop:
    """Normalised step error of a unity-gain loop, 1/(1 + T(s)) to a step.

    The dynamic part starts at one and decays to zero; the static part,
    1/(1 + T(0)), is left to the DC transfer."""

    def __init__(self, numerator, denominator, scale):
        self.scale = 2 * math.pi * scale
        n = np.asarray(numerator, dtype=float)
        d = np.asarray(denominator, dtype=float)
        if len(n) >= len(d):
            raise FitError("the loop gain fit must have more poles than zeros")
        total = d.copy()
        total[:len(n)] += n
        self.loop_dc = n[0] / d[0]
        self.zeros = np.roots(n[::-1]) * self.scale if len(n) > 1 else np.array([])
        self.open_poles = np.roots(d[::-1]) * self.scale
        roots = np.roots(total[::-1])
        if np.any(roots.real >= 0):
            raise FitError("a closed-loop pole lies in the right half plane")
        # residues of D / (x (D + N)) at each closed-loop pole
        derivative = np.polyder(total[::-1])
        residues = np.polyval(d[::-1], roots) / (roots * np.polyval(derivative, roots))
        self.poles = roots * self.scale
        self.residues = residues
        start = float(np.real(np.sum(residues)))
        if start <= 0:
            raise FitError("the fitted step error does not start positive")
        self.start = start

    def dynamic(self, time):
        """Dynamic step error, one at t = 0 and zero at the end."""
        time = np.asarray(time, dtype=float)
        terms = self.residues[None, :] * np.exp(np.outer(time, self.poles))
        return np.real(terms.sum(axis=1)) / self.start

    def slope(self, time):
        time = np.asarray(time, dtype=float)
        terms = (self.residues * self.poles)[None, :] * np.exp(np.outer(time, self.poles))
        return np.real(terms.sum(axis=1)) / self.start


# ============================================================================
# Slewing, then linear settling
# ============================================================================
class Settling:
    """Output shortfall after a step, with the slew rate as the only limit."""

    def __init__(self, loop, slew_rate, horizon=60e-9, resolution=1e-12):
        self.loop = loop
        self.slew_rate = slew_rate
        grid = np.arange(0.0, horizon, resolution)
        slopes = np.abs(loop.slope(grid))
        peak = int(np.argmax(slopes))
        self.peak_time = grid[peak]
        self.peak_slope = slopes[peak]
        self.peak_level = float(loop.dynamic([grid[peak]])[0])
        # The slewed part hands over where the linear response is steepest,
        # with its level and slope, so the shortfall is smooth at the hand-over.
        self.limit = slew_rate / self.peak_slope
        self.handover = slew_rate * self.peak_level / self.peak_slope

    def shortfall(self, step, time):
        """Shortfall of the output behind a step of size step (V) at time
        (s after the step starts); positive until the output arrives."""
        size = abs(step)
        time = np.asarray(time, dtype=float)
        if size <= self.limit:
            return size * self.loop.dynamic(time)
        slewing = (size - self.handover) / self.slew_rate
        linear = self.handover / self.peak_level * self.loop.dynamic(
            np.maximum(time - slewing, 0.0) + self.peak_time)
        return np.where(time < slewing, size - self.slew_rate * time, linear)

    def slew_time(self, step):
        size = abs(step)
        return 0.0 if size <= self.limit else (size - self.handover) / self.slew_rate


def slew_rate(tail_current, sink_current, load_current, cc2, output_load):
    """Differential slew rate, the slower of the two stages.

    The first stage steers half its tail into each side's Cc2. The second
    stage's rising side has its load current and the falling side its tail
    less the load, each into the output load and Cc2."""
    first = tail_current / 2 / cc2
    second = min(load_current, sink_current - load_current) / (output_load + cc2)
    return 2 * min(first, second), 2 * first, 2 * second
