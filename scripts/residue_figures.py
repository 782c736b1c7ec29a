#!/usr/bin/env python3
"""Residue bench figures from the waveform files that benches/residue.sp writes."""

import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts import waveforms  # noqa: E402
from scripts.waveforms import BenchDataError, value_at  # noqa: E402

SETTLE_AFTER_DONE = 0.5e-9
OUTPUT_SPAN = 0.8
MIN_SWEEP_POINTS = 5
COLUMNS = ["time", "vin", "vout", "v(amp)", "v(done)", "v(xcore.trd)"]


def read_waveform(path):
    return waveforms.read_waveform(path, COLUMNS)


def rising_crossing(times, values, level, after=None):
    for index in range(1, len(times)):
        if after is not None and times[index] <= after:
            continue
        if values[index - 1] < level <= values[index]:
            weight = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + weight * (times[index] - times[index - 1])
    return None


def set_by_timeout(wave, path, amp_time, done_time):
    """True when the reservoir threshold had not tripped by the time done rose."""
    level = 0.5 * max(wave["v(amp)"])
    trip = rising_crossing(wave["time"], wave["v(xcore.trd)"], level, after=amp_time)
    return trip is None or trip > done_time


def handover(wave, path):
    """Times of the amp edge and of done, and the output once done has settled."""
    times = wave["time"]
    level = 0.5 * max(wave["v(amp)"])
    if level <= 0:
        raise BenchDataError(f"{path}: amp never rises")
    amp_time = rising_crossing(times, wave["v(amp)"], level)
    if amp_time is None:
        raise BenchDataError(f"{path}: no amp edge")
    done_time = rising_crossing(times, wave["v(done)"], level, after=amp_time)
    if done_time is None:
        raise BenchDataError(f"{path}: done never rises")
    return amp_time, done_time, done_time + SETTLE_AFTER_DONE


def best_fit(inputs, outputs):
    count = len(inputs)
    mean_in = sum(inputs) / count
    mean_out = sum(outputs) / count
    spread = sum((x - mean_in) ** 2 for x in inputs)
    if spread == 0:
        raise BenchDataError("the sweep inputs are all equal")
    slope = sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs)) / spread
    return slope, mean_out - slope * mean_in


def sweep_figures(paths):
    if len(paths) < MIN_SWEEP_POINTS:
        raise BenchDataError(f"{len(paths)} sweep points, at least {MIN_SWEEP_POINTS} needed")
    inputs, outputs, delays, timeouts = [], [], [], 0
    for path in paths:
        wave = read_waveform(path)
        amp_time, done_time, sample_time = handover(wave, path)
        inputs.append(value_at(wave["time"], wave["vin"], amp_time))
        outputs.append(value_at(wave["time"], wave["vout"], sample_time))
        delays.append(done_time - amp_time)
        timeouts += set_by_timeout(wave, path, amp_time, done_time)
    gain, offset = best_fit(inputs, outputs)
    deviation = max(abs(y - (gain * x + offset)) for x, y in zip(inputs, outputs))
    return {
        "offset": offset,
        "gain": gain,
        "inl_pct": 100 * deviation / OUTPUT_SPAN,
        "done_ns": 1e9 * max(delays),
        "done_by_timeout": timeouts,
    }


def hold_disturbance(paths):
    if not paths:
        raise BenchDataError("no hold run")
    worst = 0.0
    for path in paths:
        wave = read_waveform(path)
        _, _, sample_time = handover(wave, path)
        held = value_at(wave["time"], wave["vout"], sample_time)
        worst = max(worst, abs(wave["vout"][-1] - held))
    return 1e3 * worst


def falling_crossing(times, values, level, after):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if values[index - 1] >= level > values[index]:
            return times[index]
    return None


def second_residue(path):
    """First and second amplified outputs of one memory run."""
    wave = read_waveform(path)
    times = wave["time"]
    first_amp, first_done, first_sample = handover(wave, path)
    level = 0.5 * max(wave["v(amp)"])
    reset = falling_crossing(times, wave["v(amp)"], level, after=first_done)
    if reset is None:
        raise BenchDataError(f"{path}: no reset after the first handover")
    second_amp = rising_crossing(times, wave["v(amp)"], level, after=reset)
    if second_amp is None:
        raise BenchDataError(f"{path}: no second handover")
    second_done = rising_crossing(times, wave["v(done)"], level, after=second_amp)
    if second_done is None:
        raise BenchDataError(f"{path}: done never rises after the second handover")
    first = value_at(times, wave["vout"], first_sample)
    second = value_at(times, wave["vout"], second_done + SETTLE_AFTER_DONE)
    return first, second


def memory(positive_path, negative_path):
    """Share of a first amplified residue that shows up in a second, zero, residue.

    Two runs start from first residues of opposite sign. Whatever the first cycle leaves
    that does not depend on its residue (bias and reservoir state) is the same in both
    second outputs, so only their difference is taken."""
    first_positive, second_positive = second_residue(positive_path)
    first_negative, second_negative = second_residue(negative_path)
    swing = first_positive - first_negative
    if first_positive < 0.05 or first_negative > -0.05:
        raise BenchDataError(f"{positive_path}, {negative_path}: the first outputs must be at least 50 mV "
                             "of opposite signs, positive first")
    return 100 * abs(second_positive - second_negative) / abs(swing)


def figures(folder):
    sweep = sorted(glob.glob(os.path.join(folder, "residue_sweep_*.txt")))
    hold = sorted(glob.glob(os.path.join(folder, "residue_hold_*.txt")))
    result = sweep_figures(sweep)
    result["hold_disturbance_mv"] = hold_disturbance(hold)
    result["memory_pct"] = memory(os.path.join(folder, "residue_memory_0.txt"),
                                  os.path.join(folder, "residue_memory_1.txt"))
    # output offset of the best-fit line, referred to the input through its slope
    result["input_offset_mv"] = 1e3 * result["offset"] / result["gain"]
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("residue_figures: no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    try:
        result = figures(folder)
    except (BenchDataError, OSError) as error:
        print(f"residue_figures: {error}", file=sys.stderr)
        return 1
    print(f"gain = {result['gain']:.4f}")
    print(f"inl_pct = {result['inl_pct']:.4f}")
    print(f"done_ns = {result['done_ns']:.3f}")
    print(f"done_by_timeout = {result['done_by_timeout']}")
    print(f"hold_disturbance_mv = {result['hold_disturbance_mv']:.4f}")
    print(f"memory_pct = {result['memory_pct']:.3f}")
    print(f"input_offset_mv = {result['input_offset_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
