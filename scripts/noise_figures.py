"""Input-referred noise estimate of the converter from kT/C terms and .noise spectra."""
import numpy as np

BOLTZMANN = 1.380649e-23


class FigureError(Exception):
    pass


def kelvin(celsius):
    return celsius + 273.15


def capacitance_from_ac(frequency, impedance_magnitude):
    """Capacitance of a node driven by a 1 A AC current, from |v| = 1 / (2 pi f C)."""
    if frequency <= 0 or impedance_magnitude <= 0:
        raise FigureError("capacitance needs a positive frequency and impedance")
    return 1.0 / (2 * np.pi * frequency * impedance_magnitude)


def ktc_differential(capacitance, celsius):
    """Variance of a differential pair of sampled nodes, each of the given capacitance."""
    if capacitance <= 0:
        raise FigureError("kT/C needs a positive capacitance")
    return 2 * BOLTZMANN * kelvin(celsius) / capacitance


def windowed_variance(frequency, density, window):
    """Variance of a noise density seen through an integration window of the given length.

    An integrator that runs for T has |H(f)|^2 = sinc^2(pi f T) against its own DC gain, so
    a white density S gives S / (2 T)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if window <= 0:
        raise FigureError("the integration window must be positive")
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise FigureError("a noise spectrum needs rising frequencies and non-negative densities")
    if frequency[-1] < 20 / window:
        raise FigureError("the spectrum stops before the window's response has rolled off")
    x = np.pi * frequency * window
    transfer = np.sinc(x / np.pi) ** 2
    return float(np.trapezoid(density * transfer, frequency))


def total_rms(variances):
    if any(v < 0 for v in variances.values()):
        raise FigureError("a noise variance is negative")
    return float(np.sqrt(sum(variances.values())))
