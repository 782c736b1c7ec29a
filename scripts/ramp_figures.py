"""Figures of the ramp bench: codes, local INL, latency, handover margin, idle time and coarse step."""
import numpy as np

LSB_V = 1.6 / 1024


class FigureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair per saved vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FigureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise FigureError(f"{path}: expected {2 * len(names)} columns, found {data.shape[1]} in {data.shape[0]} rows")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise FigureError(f"{path}: time is not monotonic")
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in the given direction, linearly interpolated."""
    above = value >= level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, when):
    return np.interp(when, time, value)


def bus_value(time, signals, names, when, threshold):
    """Unsigned integer from bit vectors listed MSB first, sampled at the given times."""
    total = np.zeros(len(np.atleast_1d(when)), dtype=int)
    for name in names:
        bit = value_at(time, signals[name], when) > threshold
        total = total * 2 + bit.astype(int)
    return total


def local_inl(levels_v, codes):
    """Largest deviation in LSB of the codes from their own least-squares line against the input."""
    levels_v = np.asarray(levels_v, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(levels_v) != len(codes) or len(codes) < 3:
        raise FigureError("local INL needs at least three levels with one code each")
    if np.ptp(levels_v) == 0:
        raise FigureError("local INL needs distinct levels")
    slope, offset = np.polyfit(levels_v, codes, 1)
    return float(np.max(np.abs(codes - (slope * levels_v + offset))))


def sampling_edges(time, clk, reset_n, threshold):
    """Rising clk edges after the synchronised reset is released for good."""
    releases = crossings(time, reset_n, threshold, rising=True)
    if len(releases) == 0:
        raise FigureError("the synchronised reset never rises")
    release = releases[-1]
    later_falls = crossings(time, reset_n, threshold, rising=False)
    if np.any(later_falls > release) or reset_n[-1] < threshold:
        raise FigureError("the synchronised reset does not stay high after its release")
    edges = crossings(time, clk, threshold, rising=True)
    return edges[edges > release]


def placed_sampling_edges(time, clk, reset_n, threshold, count, first_s):
    """Sampling edges after reset, at least count of them, the first where the deck placed it."""
    edges = sampling_edges(time, clk, reset_n, threshold)
    if len(edges) < count:
        raise FigureError(f"only {len(edges)} sampling edges after reset")
    if abs(edges[0] - first_s) > 1e-9:
        raise FigureError(f"first sampling edge at {edges[0] * 1e9:.2f} ns, the deck assumes {first_s * 1e9:.2f} ns")
    return edges


def pair_after(starts, events, count):
    """For each of the first count starts, the first event after it that no earlier start took."""
    if len(starts) < count:
        raise FigureError(f"{len(starts)} starts for {count} pairs")
    events = np.sort(np.asarray(events, dtype=float))
    paired = []
    position = 0
    for start in starts[:count]:
        while position < len(events) and events[position] <= start:
            position += 1
        if position >= len(events):
            raise FigureError(f"no event after {start * 1e9:.2f} ns")
        paired.append(events[position])
        position += 1
    return np.array(paired)


def latencies(sampling_edges, backend_done, count):
    done = pair_after(sampling_edges, backend_done, count)
    return done - np.asarray(sampling_edges[:count])


def idle_times(amp_falls, amp_rises, count):
    """Amplifier idle from each of the first count amp falls to the next amp rise."""
    falls = np.sort(np.asarray(amp_falls, dtype=float))
    if np.any(~np.isfinite(falls)) or np.any(~np.isfinite(np.asarray(amp_rises, dtype=float))):
        raise FigureError("amp edges are not finite")
    rises = pair_after(falls, amp_rises, count)
    return rises - falls[:count]


def handover_margins(sampling_edges, backend_done, coarse_done, count):
    """Time from each backend done to the coarse done of the next sample."""
    done = pair_after(sampling_edges, backend_done, count)
    handover = pair_after(sampling_edges[1:], coarse_done, count)
    return handover - done


def coarse_step(levels_v, coarse_codes, residues_v, minimum_distance=4):
    """Coarse step in volts from the input, the coarse code and the residue left on the array.

    The input is (R - 16) coarse steps plus the residue, so each conversion far from mid-scale
    gives the step on its own, and we average those."""
    levels_v = np.asarray(levels_v, dtype=float)
    distance = np.asarray(coarse_codes, dtype=float) - 16
    residues_v = np.asarray(residues_v, dtype=float)
    usable = np.abs(distance) >= minimum_distance
    if not np.any(usable):
        raise FigureError("no conversion far enough from mid-scale to measure the coarse step")
    return float(np.mean((levels_v[usable] - residues_v[usable]) / distance[usable]))


def coarse_value(bits):
    """R from the six trial bits, trial 1 first."""
    weights = (16, 8, 4, 2, 1, 1)
    bits = np.asarray(bits)
    if bits.shape[-1] != 6:
        raise FigureError("a coarse code has six trial bits")
    return (bits * np.array(weights)).sum(axis=-1)
