#!/usr/bin/env python3
"""Sequence bench: one DC level through the whole converter for 32 periods in a row."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts import converter_deck as cd  # noqa: E402
from scripts import ramp_figures as rf  # noqa: E402
from scripts import sequence_figures as sf  # noqa: E402

LEVEL_V = 0.0125
SAMPLES = 32
TRIM = 512
CODE_BITS = [f"code{bit}" for bit in range(9, -1, -1)]
SAVED = (["clk", "valid"] + CODE_BITS
         + ["xdut.xcore.bdone", "xdut.xcore.fdone", "xdut.xcore.amp", "xdut.xcore.track", "xdut.rst_sync_n"])


def short(name):
    return name.split(".")[-1]


def main():
    root = os.getcwd()
    workdir = cd.environment("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "none")
    vdd = float(cd.environment("SIGNOFF_VDD"))
    first_ns = cd.first_sample_ns(cd.RESET_RELEASE_NS)

    # two more periods, so that the last code is read 2 ns after its second edge
    stop_ns = cd.sampling_edge_ns(SAMPLES + 1, first_ns) + 3.0
    deck = os.path.join(workdir, "sequence.sp")
    data = os.path.join(workdir, "sequence.txt")
    cd.write_deck(deck, root, f"sequence at {corner}, mismatch seed {seed}", [LEVEL_V] * SAMPLES, stop_ns,
                  [f"v({name})" for name in SAVED], "sequence.txt", trim=TRIM)
    cd.run_ngspice(deck, os.path.join(workdir, "sequence.log"), timeout_s=3000)

    time, signals = rf.read_wrdata(data, [short(name) for name in SAVED])
    threshold = vdd / 2
    edges = rf.placed_sampling_edges(time, signals["clk"], signals["rst_sync_n"], threshold, SAMPLES + 2,
                                     first_ns * 1e-9)[:SAMPLES + 2]

    # samples taken, and how long each tracked
    track_rises = rf.crossings(time, signals["track"], threshold, rising=True)
    track_falls = rf.crossings(time, signals["track"], threshold, rising=False)
    tracking = sf.tracking_times(edges[:SAMPLES], track_rises, track_falls, start=time[0])
    taken = edges[:SAMPLES][tracking > 0]

    # codes registered on the second rising edge after each sampling edge
    read_times = edges[2:SAMPLES + 2] + 2e-9
    codes = rf.bus_value(time, signals, CODE_BITS, read_times, threshold)
    valid = rf.value_at(time, signals["valid"], read_times) > threshold

    backend_done = rf.crossings(time, signals["bdone"], threshold)
    handovers = rf.crossings(time, signals["amp"], threshold, rising=True)
    latency = sf.taken_latencies(edges[:SAMPLES], tracking, backend_done)
    handover_times = rf.pair_after(taken, handovers, len(taken))
    amplifier_done = rf.pair_after(handover_times, rf.crossings(time, signals["fdone"], threshold), len(taken))
    handover = handover_times - taken
    amplifier = amplifier_done - handover_times
    backend = taken + latency - amplifier_done

    print(f"sequence at {corner}, mismatch seed {seed}: {LEVEL_V * 1000:.3f} mV, first sampling edge at "
          f"{edges[0] * 1e9:.2f} ns")
    print("  sample, tracking before the edge, latency, handover after the edge, handover to amplifier done, "
          "amplifier done to backend done, code, valid")
    taken_index = 0
    for index in range(SAMPLES):
        if tracking[index] > 0:
            timing = (f"latency {latency[taken_index] * 1e9:6.2f} ns  "
                      f"handover {handover[taken_index] * 1e9:6.2f} ns  "
                      f"amplifier {amplifier[taken_index] * 1e9:6.2f} ns  "
                      f"backend {backend[taken_index] * 1e9:6.2f} ns")
            taken_index += 1
        else:
            timing = "not taken"
        print(f"  {index:2d}  tracking {tracking[index] * 1e9:6.2f} ns  {timing}  "
              f"code {codes[index]:4d}  valid {int(valid[index])}")

    print(f"lost_samples = {int(np.sum(tracking <= 0))}")
    print(f"invalid_codes = {int(np.sum(~valid))}")
    print(f"code_spread_lsb = {sf.code_spread(codes, valid):.3f}")
    print(f"latency_growth_ns = {sf.latency_growth(latency) * 1e9:.3f}")
    print(f"tracking_ns = {np.min(tracking) * 1e9:.3f}")
    print(f"latency_ns = {np.max(latency) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (cd.BenchError, rf.FigureError) as error:
        print(f"sequence: {error}", file=sys.stderr)
        sys.exit(1)
