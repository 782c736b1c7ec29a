"""Figures of the trial polarity bench: trial controls at the end of each conversion, flips and bad trials."""
import numpy as np

from scripts import ramp_figures as rf

FigureError = rf.FigureError

TRIALS = 6
RAIL_SHARE = 0.1
GOOD = "decided"
SIDES = ("dp", "dn")

# wrdata columns of a scan, each name with the vector that the deck writes under it
COLUMNS = ([("track", "v(track)"), ("cdone", "v(cdone)")]
           + [(f"{side}{trial}", f"v(c{side}{trial})") for trial in range(1, TRIALS + 1) for side in SIDES]
           + [("plates", "plates")])
NAMES = [name for name, _ in COLUMNS]


def read_scan(path):
    time, signals = rf.read_wrdata(path, NAMES)
    if not np.all(np.isfinite(time)) or not all(np.all(np.isfinite(values)) for values in signals.values()):
        raise FigureError(f"{path}: values that are not finite")
    return time, signals


def conversions(time, track, cdone, vdd, read_lead):
    """Start, coarse done and read time of each conversion, in seconds, one row each.

    A conversion starts where track falls and is read read_lead before track rises again; its
    coarse done is the first rise of cdone in between, and cdone must still be high at the read."""
    level = vdd / 2
    starts = rf.crossings(time, track, level, rising=False)
    ends = rf.crossings(time, track, level, rising=True)
    dones = rf.crossings(time, cdone, level, rising=True)
    if len(starts) == 0:
        raise FigureError("track never falls")
    rows = []
    for number, start in enumerate(starts, start=1):
        later = ends[ends > start]
        if len(later) == 0:
            raise FigureError(f"conversion {number}: track does not rise again")
        read = later[0] - read_lead
        done = dones[(dones > start) & (dones < read)]
        if len(done) == 0:
            raise FigureError(f"conversion {number}: no coarse done between {start * 1e9:.2f} and "
                              f"{read * 1e9:.2f} ns")
        if rf.value_at(time, cdone, read) <= level:
            raise FigureError(f"conversion {number}: coarse done is low again at the read")
        rows.append((start, done[0], read))
    return np.array(rows)


def slowest(deltas, delays):
    """Delta and delay of the conversion that took longest to reach coarse done."""
    if len(deltas) != len(delays) or len(delays) == 0:
        raise FigureError(f"{len(delays)} delays for {len(deltas)} deltas")
    index = int(np.argmax(delays))
    return deltas[index], float(delays[index])


def trial_levels(time, signals, when):
    """dp and dn of every trial at the given times, shape (times, trials, 2)."""
    when = np.atleast_1d(when)
    return np.stack([np.stack([rf.value_at(time, signals[f"{side}{trial}"], when) for side in SIDES], axis=-1)
                     for trial in range(1, TRIALS + 1)], axis=1)


def classify(dp, dn, vdd):
    """Kind of one trial and its decision: +1 for dp, -1 for dn, 0 for a bad trial."""
    margin = RAIL_SHARE * vdd
    if any(margin < level < vdd - margin for level in (dp, dn)):
        return "between rails", 0
    high_p, high_n = dp > vdd / 2, dn > vdd / 2
    if high_p and high_n:
        return "both high", 0
    if not high_p and not high_n:
        return "neither high", 0
    return GOOD, 1 if high_p else -1


def flips(deltas, decisions):
    """Where one trial's decision changes along the scan, bad trials left out.

    Each flip is (last delta before, first delta after, rising), with rising true where dn
    below turns into dp above, the polarity of a comparator without fault."""
    if len(deltas) != len(decisions):
        raise FigureError(f"{len(deltas)} deltas for {len(decisions)} decisions")
    order = np.argsort(np.asarray(deltas), kind="stable")
    decided = [(deltas[index], decisions[index]) for index in order if decisions[index] != 0]
    found = []
    for (low, before), (high, after) in zip(decided, decided[1:]):
        if before != after:
            found.append((low, high, bool(after > before)))
    return found


def fine_deltas(brackets, margin, step):
    """Whole multiples of step, in uV, from margin below to margin above every bracket."""
    grid = set()
    for low, high in brackets:
        if low > high:
            raise FigureError(f"bracket from {low} to {high} uV runs backwards")
        first = (int(np.floor(low)) - margin) // step * step
        last = -((-(int(np.ceil(high)) + margin)) // step) * step
        grid.update(range(first, last + 1, step))
    return sorted(grid)


def bad_trials(deltas, levels, vdd):
    """(delta, trial, kind, dp, dn) of every bad trial, by delta and then trial."""
    found = []
    for index in np.argsort(np.asarray(deltas), kind="stable"):
        for trial in range(TRIALS):
            dp, dn = levels[index][trial]
            kind, _ = classify(dp, dn, vdd)
            if kind != GOOD:
                found.append((deltas[index], trial + 1, kind, float(dp), float(dn)))
    return found


def decisions(levels, vdd):
    """Decision of every trial of every conversion, shape (conversions, trials)."""
    return np.array([[classify(dp, dn, vdd)[1] for dp, dn in conversion] for conversion in levels], dtype=int)
