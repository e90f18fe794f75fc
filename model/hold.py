# ============================================================================
# hold.py  held output of the step sequence and its worst error
# ============================================================================
import numpy as np

WINDOW = (18e-9, 24.5e-9)
READS = (10e-9, 14e-9)


class Transfer:
    """Amplifier input needed for each differential output, from the DC sweep.

    A polynomial is fitted to the points, because straight lines between them
    would put spurs of their own into the spectrum."""

    def __init__(self, output, needed, degree=5):
        output = np.asarray(output, dtype=float)
        needed = np.asarray(needed, dtype=float)
        if len(np.unique(output)) < degree + 2:
            raise ValueError(f"the DC transfer needs {degree + 2} or more distinct outputs")
        self.span = float(np.max(np.abs(output)))
        self.coefficients = np.polyfit(output / self.span, needed, degree)

    def input_for(self, output):
        output = np.asarray(output, dtype=float)
        if np.any(np.abs(output) > self.span * (1 + 1e-9)):
            raise ValueError("output beyond the swept range")
        return np.polyval(self.coefficients, output / self.span)


def settled_output(sampled, transfer, beta, iterations=8):
    """Held output that the flip-around settles to: Vout = Vin - Vi(Vout)/beta."""
    output = np.asarray(sampled, dtype=float)
    for _ in range(iterations):
        output = sampled - transfer.input_for(output) / beta
    return output


def hold_error(sampled, time, settling, transfer, beta, start, reset=0.0):
    """Signed error (held less sampled) of one hold at times after its CLK
    edge. The output starts from the reset level when P2 rises at start."""
    final = float(settled_output(sampled, transfer, beta))
    step = final - reset
    time = np.asarray(time, dtype=float)
    shortfall = settling.shortfall(step, np.maximum(time - start, 0.0))
    error = final - np.sign(step) * shortfall - sampled
    return np.where(time < start, reset - sampled, error)


def worst(values):
    """Largest magnitude, keeping the sign of the value that has it."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("nothing to pick from")
    return float(values.flat[int(np.argmax(np.abs(values)))])


def sequence(levels, settling, transfer, beta, start, resolution=10e-12):
    """Worst |error| in the window and at the reads, each over every hold."""
    window = np.arange(WINDOW[0], WINDOW[1] + resolution / 2, resolution)
    in_window, at_reads = [], []
    for level in levels:
        in_window.append(worst(hold_error(level, window, settling, transfer, beta, start)))
        at_reads.append(hold_error(level, np.array(READS), settling, transfer, beta, start))
    at_reads = np.array(at_reads)
    return (abs(worst(in_window)),
            abs(worst(at_reads[:, 0])),
            abs(worst(at_reads[:, 1])))
