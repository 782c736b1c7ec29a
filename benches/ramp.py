#!/usr/bin/env python3
"""Ramp bench: one part of eight DC levels through the whole converter."""
import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts import characterise as ch  # noqa: E402
from scripts import converter_deck as cd  # noqa: E402
from scripts import model_run as mr  # noqa: E402
from scripts import noise_figures as nf  # noqa: E402
from scripts import ramp_figures as rf  # noqa: E402

LEVELS_FILE = "tests/cases/ramp_levels.csv"
SAMPLES = 8
# This part releases rst_n on the rising clk edge at 30 ns instead of 2 ns, so the synchroniser
# takes one more period and the first sampling edge is at 130 ns.
RISING_EDGE_RESET_PART = 8
RISING_EDGE_RESET_NS = cd.FIRST_FALL_NS + cd.PERIOD_NS / 2
# The threshold part is held to local INL alone, so it skips the model's characterisation.
MODEL_PARTS = range(1, 9)
CODE_BITS = [f"code{bit}" for bit in range(9, -1, -1)]
COARSE_BITS = [f"xdut.r{bit}" for bit in range(5, -1, -1)]
BACKEND_BITS = [f"xdut.b{bit}" for bit in range(5, -1, -1)]
TRIM = 512
MODEL_SEED = 1
MISSED_CODE_LSB = 1023
SAVED = (["clk", "valid"] + CODE_BITS + COARSE_BITS + BACKEND_BITS
         + ["xdut.xcore.bdone", "xdut.xcore.cdone", "xdut.xcore.amp", "xdut.xcore.ctp", "xdut.xcore.ctn",
            "xdut.rst_sync_n", "xdut.xcore.vcm"])


def short(name):
    return name.split(".")[-1]


def part_levels(root, part):
    rows = []
    with open(os.path.join(root, LEVELS_FILE)) as source:
        for row in csv.DictReader(line for line in source if not line.startswith("#")):
            if int(row["part"]) == part:
                rows.append((int(row["index"]), float(row["vdiff_v"])))
    if len(rows) != SAMPLES:
        raise cd.BenchError(f"{LEVELS_FILE} has {len(rows)} levels for part {part}, not {SAMPLES}")
    return [level for _, level in sorted(rows)]


def model_errors(transistor_codes, transistor_valid, model_codes):
    """Code difference of each level in LSB; a code that is not valid on either side is a miss."""
    if len(model_codes) != len(transistor_codes) or len(transistor_valid) != len(transistor_codes):
        raise cd.BenchError(f"{len(model_codes)} model codes for {len(transistor_codes)} levels")
    errors = []
    for code, valid, (model_code, model_valid, _) in zip(transistor_codes, transistor_valid, model_codes):
        errors.append(abs(int(code) - int(model_code)) if valid and model_valid else MISSED_CODE_LSB)
    return errors


def main():
    root = os.getcwd()
    part = cd.whole_number("SIGNOFF_PART")
    workdir = cd.environment("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(cd.environment("SIGNOFF_VDD"))
    levels = part_levels(root, part)
    release_ns = RISING_EDGE_RESET_NS if part == RISING_EDGE_RESET_PART else cd.RESET_RELEASE_NS
    first_ns = cd.first_sample_ns(release_ns)

    # two more periods, so that the last code is read 2 ns after its edge; the next coarse
    # done, which its handover margin needs, comes well before that
    stop_ns = cd.sampling_edge_ns(SAMPLES + 1, first_ns) + 3.0
    deck = os.path.join(workdir, "ramp.sp")
    data = os.path.join(workdir, "ramp.txt")
    names = [short(name) for name in SAVED]
    cd.write_deck(deck, root, f"ramp part {part} at {corner}", levels, stop_ns,
                  [f"v({name})" for name in SAVED], "ramp.txt", trim=TRIM, reset_release_ns=release_ns)
    cd.run_ngspice(deck, os.path.join(workdir, "ramp.log"), timeout_s=3000)

    time, signals = rf.read_wrdata(data, names)
    threshold = vdd / 2

    # sampling edges from the synchronised reset, checked against the schedule that placed the levels
    edges = rf.placed_sampling_edges(time, signals["clk"], signals["rst_sync_n"], threshold, SAMPLES + 2,
                                     first_ns * 1e-9)

    # codes registered on the second rising edge after each sampling edge
    read_times = edges[2:SAMPLES + 2] + 2e-9
    codes = rf.bus_value(time, signals, CODE_BITS, read_times, threshold)
    valid = rf.value_at(time, signals["valid"], read_times) > threshold

    backend_done = rf.crossings(time, signals["bdone"], threshold)
    coarse_done = rf.crossings(time, signals["cdone"], threshold)
    latency = rf.latencies(edges, backend_done, SAMPLES)
    margin = rf.handover_margins(edges, backend_done, coarse_done, SAMPLES)

    # raw bits once the backend is done, while the hold bank still holds them
    strobe = rf.pair_after(edges, backend_done, SAMPLES) + 1e-9
    coarse_bits = np.array([[rf.value_at(time, signals[short(name)], when) > threshold for name in COARSE_BITS]
                            for when in strobe]).astype(int)
    coarse = rf.coarse_value(coarse_bits)
    backend = rf.bus_value(time, signals, [short(n) for n in BACKEND_BITS], strobe, threshold)

    # residue on the coarse plates at handover, after the last trial has switched
    amp_rises = rf.crossings(time, signals["amp"], threshold, rising=True)
    amp_falls = rf.crossings(time, signals["amp"], threshold, rising=False)
    handover = rf.pair_after(edges, amp_rises, SAMPLES)
    residue = rf.value_at(time, signals["ctp"], handover) - rf.value_at(time, signals["ctn"], handover)

    # amplifier idle from each sample's amp falling to the next handover
    idle = rf.idle_times(amp_falls[amp_falls > edges[0]], amp_rises, SAMPLES)

    print(f"ramp part {part} at {corner}: rst_n released at {release_ns:g} ns, first sampling edge at "
          f"{edges[0] * 1e9:.2f} ns")
    print("  level, coarse R, backend B, code, valid, latency, idle after")
    for index in range(SAMPLES):
        print(f"  {levels[index] * 1000:9.3f} mV  R {coarse[index]:2d}  B {backend[index]:2d}  "
              f"code {codes[index]:4d}  valid {int(valid[index])}  latency {latency[index] * 1e9:6.2f} ns  "
              f"idle {idle[index] * 1e9:6.2f} ns")

    if np.all(valid):
        inl = rf.local_inl(levels, codes)
    else:
        # a code that never became valid is a missed conversion, the worst error there is
        print(f"  {int(np.sum(~valid))} of {SAMPLES} codes not valid at their read edge")
        inl = 1023.0
    print(f"local_inl_lsb = {inl:.3f}")
    print(f"latency_ns = {np.max(latency) * 1e9:.3f}")
    print(f"handover_margin_ns = {np.min(margin) * 1e9:.3f}")
    print(f"idle_ns = {np.min(idle) * 1e9:.3f}")
    print(f"coarse_step_mv = {rf.coarse_step(levels, coarse, residue, minimum_distance=2) * 1000:.3f}")

    if part not in MODEL_PARTS:
        print(f"  part {part} is not compared with the model")
        return

    # behavioural model at the same corner, on the same levels, trim word and reset release
    model_dir = os.path.join(workdir, "model")
    os.makedirs(model_dir, exist_ok=True)
    parameters = ch.characterise(root, os.path.join(workdir, "characterise"), log=print)
    model = mr.run(root, model_dir, parameters, [(level, 0, 0) for level in levels], TRIM, MODEL_SEED,
                   release_ns=release_ns)
    errors = model_errors(codes, valid, model)
    print("  level, transistor code, model code, difference")
    for index in range(SAMPLES):
        model_code, model_valid, _ = model[index]
        print(f"  {levels[index] * 1000:9.3f} mV  code {codes[index]:4d} (valid {int(valid[index])})  "
              f"model {model_code:4d} (valid {int(model_valid)})  error {errors[index]:4d}")
    print(f"model_error_lsb = {max(errors):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (cd.BenchError, rf.FigureError, ch.CharacteriseError, mr.ModelError, nf.FigureError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        sys.exit(1)
