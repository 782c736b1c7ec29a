#!/usr/bin/env python3
"""Overrange bench figures from the waveform files that benches/overrange.sp writes."""

import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts.waveforms import BenchDataError, read_waveform, value_at  # noqa: E402

BACKEND_RANGE_MV = 400.0
NOMINAL_RESIDUE_MV = 25.0
TRIAL1_STEPS = 8
SETTLE_AFTER_DONE = 0.5e-9
DECISION_BEFORE_RESET = 0.05e-9
RESOLVED_V = 0.1
MAX_DECISION_FLIPS = 3
MIN_AMPLIFIER_POINTS = 3

STEP_COLUMNS = ["time", "vin", "v(step)"]
COMPARATOR_COLUMNS = ["time", "vin", "v(clk)", "v(coutp)", "v(coutn)"]
AMPLIFIER_COLUMNS = ["time", "vin", "vout", "v(amp)", "v(done)"]


def crossings(times, values, level, rising=True, after=None):
    found = []
    for index in range(1, len(times)):
        if after is not None and times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (rising and before < level <= now) or (not rising and before >= level > now):
            weight = (level - before) / (now - before)
            found.append(times[index - 1] + weight * (times[index] - times[index - 1]))
    return found


def coarse_step(path):
    """One coarse step in volts: trial 1 moves the held plates down by eight of them."""
    wave = read_waveform(path, STEP_COLUMNS)
    times = wave["time"]
    level = 0.5 * max(wave["v(step)"])
    edges = crossings(times, wave["v(step)"], level) if level > 0 else []
    if len(edges) != 1:
        raise BenchDataError(f"{path}: expected one trial edge, found {len(edges)}")
    before = value_at(times, wave["vin"], edges[0] - 0.2e-9)
    step = (before - wave["vin"][-1]) / TRIAL1_STEPS
    if step <= 0:
        raise BenchDataError(f"{path}: trial 1 did not lower the differential top plate")
    return step


def comparator_trip(path):
    """Differential input in volts at which the coarse comparator's decision changes sign.

    Each clock period gives one decision, read just before the clock falls, against the
    input at the rising edge. The trip is halfway between the highest input decided low
    and the lowest input decided high, so a ramp in either direction gives the same answer.
    """
    wave = read_waveform(path, COMPARATOR_COLUMNS)
    times = wave["time"]
    level = 0.5 * max(wave["v(clk)"])
    if level <= 0:
        raise BenchDataError(f"{path}: the comparator clock never rises")
    rises = crossings(times, wave["v(clk)"], level)
    falls = crossings(times, wave["v(clk)"], level, rising=False)
    decisions = []
    for rise in rises:
        fall = next((when for when in falls if when > rise), None)
        if fall is None:
            break
        read = fall - DECISION_BEFORE_RESET
        difference = value_at(times, wave["v(coutp)"], read) - value_at(times, wave["v(coutn)"], read)
        if abs(difference) >= RESOLVED_V:
            decisions.append((value_at(times, wave["vin"], rise), difference > 0))
    low = [vin for vin, high in decisions if not high]
    high = [vin for vin, high in decisions if high]
    if not low or not high:
        raise BenchDataError(f"{path}: the comparator does not trip inside the ramp")
    ordered = sorted(decisions)
    if ordered[0][1] or not ordered[-1][1]:
        raise BenchDataError(f"{path}: the decisions run against the input")
    flips = sum(1 for first, second in zip(decisions, decisions[1:]) if first[1] != second[1])
    if flips > MAX_DECISION_FLIPS:
        raise BenchDataError(f"{path}: the decisions change sign {flips} times along the ramp")
    return 0.5 * (max(low) + min(high))


def amplifier_point(path):
    """Input at the handover and output once done has settled, in volts."""
    wave = read_waveform(path, AMPLIFIER_COLUMNS)
    times = wave["time"]
    level = 0.5 * max(wave["v(amp)"])
    amp_edges = crossings(times, wave["v(amp)"], level) if level > 0 else []
    if not amp_edges:
        raise BenchDataError(f"{path}: no amp edge")
    done_edges = crossings(times, wave["v(done)"], level, after=amp_edges[0])
    if not done_edges:
        raise BenchDataError(f"{path}: done never rises")
    vin = value_at(times, wave["vin"], amp_edges[0])
    vout = value_at(times, wave["vout"], done_edges[0] + SETTLE_AFTER_DONE)
    return vin, vout


def amplifier_line(paths):
    """Gain and input offset (the input that gives zero output, in volts) from a line fit."""
    if len(paths) < MIN_AMPLIFIER_POINTS:
        raise BenchDataError(f"{len(paths)} amplifier points, at least {MIN_AMPLIFIER_POINTS} needed")
    points = [amplifier_point(path) for path in paths]
    count = len(points)
    mean_in = sum(vin for vin, _ in points) / count
    mean_out = sum(vout for _, vout in points) / count
    spread = sum((vin - mean_in) ** 2 for vin, _ in points)
    if spread == 0:
        raise BenchDataError("the amplifier inputs are all equal")
    gain = sum((vin - mean_in) * (vout - mean_out) for vin, vout in points) / spread
    if gain <= 0:
        raise BenchDataError(f"residue gain {gain:.3f} is not positive")
    intercept = mean_out - gain * mean_in
    return gain, -intercept / gain


def margins(gain, offset_coarse_mv, offset_amp_mv):
    """Overrange left at each end of the backend, referred to the coarse top plates, in mV.

    The coarse loop centres the residue on the comparator's trip point, and the amplifier
    output is zero at its own offset, so the residue reaches the backend shifted by the
    difference of the two.
    """
    reach = BACKEND_RANGE_MV / gain - NOMINAL_RESIDUE_MV
    shift = offset_coarse_mv - offset_amp_mv
    return reach - shift, reach + shift


def figures(folder):
    step = coarse_step(os.path.join(folder, "overrange_step.txt"))
    trip = comparator_trip(os.path.join(folder, "overrange_comparator.txt"))
    paths = sorted(glob.glob(os.path.join(folder, "overrange_amplifier_*.txt")))
    gain, offset_amp = amplifier_line(paths)
    high, low = margins(gain, 1e3 * trip, 1e3 * offset_amp)
    return {
        "coarse_step_mv": 1e3 * step,
        "offset_coarse_mv": 1e3 * trip,
        "offset_amp_mv": 1e3 * offset_amp,
        "gain": gain,
        "overrange_high_mv": high,
        "overrange_low_mv": low,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("overrange_figures: no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    try:
        result = figures(folder)
    except BenchDataError as error:
        print(f"overrange_figures: {error}", file=sys.stderr)
        return 1
    print(f"coarse_step_mv = {result['coarse_step_mv']:.3f}")
    print(f"offset_coarse_mv = {result['offset_coarse_mv']:.3f}")
    print(f"offset_amp_mv = {result['offset_amp_mv']:.3f}")
    print(f"gain = {result['gain']:.4f}")
    print(f"overrange_high_mv = {result['overrange_high_mv']:.3f}")
    print(f"overrange_low_mv = {result['overrange_low_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
