#!/usr/bin/env python3
"""Done timing figures from the waveform files that benches/done_timing.sp writes.

done_spread_ns: latest less earliest delay from a handover to its done, over the handovers
of the repeated run. done_load_shift_ns: how far the first handover's done moves when the
detector node carries 60 fF, either way. gbp_climb_mv: the cascode bias just before the
last handover less just before the first, a figure that no row holds."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts import waveforms  # noqa: E402
from scripts.waveforms import BenchDataError, value_at  # noqa: E402

COLUMNS = ["time", "v(amp)", "v(done)", "v(xcore.trd)", "v(xcore.gbp)"]
HANDOVERS = 5
BIAS_LEAD = 0.2e-9


def crossings(times, values, level):
    """Rising and falling crossings of a level, interpolated, in order."""
    rising, falling = [], []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after or before >= level > after:
            weight = (level - before) / (after - before)
            when = times[index - 1] + weight * (times[index] - times[index - 1])
            (rising if after > before else falling).append(when)
    return rising, falling


def done_delays(path):
    """Delay from each handover to its done, and each handover's time."""
    wave = waveforms.read_waveform(path, COLUMNS)
    times = wave["time"]
    level = 0.5 * max(wave["v(amp)"])
    if level <= 0:
        raise BenchDataError(f"{path}: amp never rises")
    amp_up, amp_down = crossings(times, wave["v(amp)"], level)
    done_up, _ = crossings(times, wave["v(done)"], level)
    if not amp_up:
        raise BenchDataError(f"{path}: no handover")
    delays = []
    for number, start in enumerate(amp_up):
        later_falls = [when for when in amp_down if when > start]
        end = later_falls[0] if later_falls else times[-1]
        dones = [when for when in done_up if start < when <= end]
        if not dones:
            raise BenchDataError(f"{path}: no done after handover {number + 1}")
        delays.append(dones[0] - start)
    return delays, amp_up, wave


def figures(folder):
    repeat_path = os.path.join(folder, "done_repeat.txt")
    loaded_path = os.path.join(folder, "done_loaded.txt")
    delays, starts, wave = done_delays(repeat_path)
    if len(delays) != HANDOVERS:
        raise BenchDataError(f"{repeat_path}: {len(delays)} handovers, {HANDOVERS} expected")
    loaded, _, _ = done_delays(loaded_path)
    times, bias = wave["time"], wave["v(xcore.gbp)"]
    climb = value_at(times, bias, starts[-1] - BIAS_LEAD) - value_at(times, bias, starts[0] - BIAS_LEAD)
    return {
        "done_first_ns": 1e9 * delays[0],
        "done_spread_ns": 1e9 * (max(delays) - min(delays)),
        "done_load_shift_ns": 1e9 * abs(loaded[0] - delays[0]),
        "gbp_climb_mv": 1e3 * climb,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("done_timing_figures: no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    try:
        result = figures(folder)
    except (BenchDataError, OSError) as error:
        print(f"done_timing_figures: {error}", file=sys.stderr)
        return 1
    for name in ("done_first_ns", "done_spread_ns", "done_load_shift_ns", "gbp_climb_mv"):
        print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
