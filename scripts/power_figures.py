"""Average power drawn from bench sources over a window."""
import numpy as np


class FigureError(Exception):
    pass


def average(time, value, start, stop):
    """Time average of a piecewise-linear waveform between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise FigureError(f"window {start:.3e} to {stop:.3e} s is outside the simulation")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.trapezoid(v, t) / (stop - start))


def supply_power(time, sources, start, stop):
    """Power each source delivers, from (volts, ngspice branch current) pairs.

    ngspice gives a source's branch current flowing into its positive terminal, so a source that
    delivers power shows a negative current. A reference that sinks current still costs that
    power in its buffer, so each source counts with its magnitude."""
    if not sources:
        raise FigureError("no source to measure")
    return {name: abs(volts * average(time, current, start, stop)) for name, (volts, current) in sources.items()}
