# ============================================================================
# noise.py  hold noise from .noise and the sampled kT/C
# ============================================================================
import math

BOLTZMANN = 1.380649e-23


def sampled_ktc(temperature, beta, capacitance):
    """kT/C sampled on both sides when P1E falls, 2kT/(beta Cs) at the
    differential output, in V rms, as the hold_loop bench forms it."""
    if temperature <= 0 or beta <= 0 or capacitance <= 0:
        raise ValueError("temperature, beta and capacitance must be positive")
    return math.sqrt(2 * BOLTZMANN * temperature / (beta * capacitance))


def total(band_noise, temperature, beta, capacitance):
    """Band noise of .noise (V rms) and the sampled kT/C, added in power."""
    if band_noise < 0:
        raise ValueError("noise cannot be negative")
    return math.sqrt(band_noise ** 2 + sampled_ktc(temperature, beta, capacitance) ** 2)
