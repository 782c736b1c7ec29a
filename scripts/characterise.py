#!/usr/bin/env python3
"""Block parameters of the behavioural model from short ngspice runs at one corner."""
import argparse
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts import converter_deck as cd  # noqa: E402
from scripts import noise_figures as nf  # noqa: E402

NOMINAL_GAIN = 8.0
COARSE_IDEAL_V = [0.4, 0.2, 0.1, 0.05, 0.025, 0.025]
BACKEND_IDEAL_V = [0.2, 0.1, 0.05, 0.025, 0.0125, 0.00625]
BACKEND_SWITCHED_TRIALS = 5
STAIRCASE_V = [-0.045, 0.045, -0.0225, 0.0225, 0.0]
# Inputs near the ends of the range with the trial bits that bring them to a zero residue
# (R = 1 and R = 31), trial 1 first; a 1 lowers the differential plate by its step.
EXTREMES = [(-0.75, (0, 0, 0, 0, 0, 1)), (0.75, (1, 1, 1, 1, 1, 0))]
EXTREME_TRACK_NS = 3.0
EXTREME_SETTLE_NS = 1.5
SETTLE_AFTER_DONE = 0.5e-9
READ_BEFORE_EDGE = 0.05e-9
RESOLVED_V = 0.1
MAX_DECISION_FLIPS = 3
AC_FREQUENCY = 1e6

# schedule of the block transient, in ns
EDGE_NS = 0.05
SAMPLE_NS = 5.0
COARSE_EDGE_SPACING_NS = 1.5
COARSE_RAMP_V = 0.016
BACKEND_RAMP_V = 0.12
RAMP_DECISIONS = 40
RAMP_PERIOD_NS = 1.0
RAMP_HIGH_NS = 0.5
# The backend comparator regenerates slowly at ss: 0.45 ns after its clock it had resolved only
# inputs beyond about 40 mV, and in one mismatch sample no decision of one sign was left inside
# the ramp. Each decision now gets 1.1 ns, and more of them keep the steps near 2 mV.
BACKEND_RAMP_DECISIONS = 96
BACKEND_RAMP_PERIOD_NS = 1.5
BACKEND_RAMP_HIGH_NS = 1.1
TRACK_NS = 3.0
# Each handover is held for 32 ns: the done on a current ratio comes at up to about 28 ns in
# the mismatch samples at ss (the residue bench), and the converter allows it.
AMP_WINDOW_NS = 32.0
RESET_NS = 5.5
BACKEND_EDGE_SPACING_NS = 1.2
# The injection capacitors load each backend plate by about 0.5 %, the same for the amplified
# residue and the backend steps, so their ratio, which sets the code, does not see them. The
# ramp is wide because it starts from the held output of the zero-residue handover, which
# carries the amplifier's offset times the gain (up to about 80 mV at 3 sigma). It spans about
# 93 mV either side of that output at ss and more at tt and ff, where the plates are lighter.
INJECTION_F = 2e-15
BACKEND_PLATE_F = 400e-15

# schedule of the timing transient, in ns
LOOP_SAMPLE_NS = 6.0
LOOP_INPUT_V = 0.0137
LOOP_HANDOVER_NS = 1.5
# The clock generator's second handover comes about 12 ns after the first backend done at ss.
LOOP_STOP_NS = 45.0

PARAMETER_NAMES = ([f"coarse_step_{trial}_v" for trial in range(1, 7)]
                   + [f"backend_step_{trial}_v" for trial in range(1, 7)]
                   + ["amp_gain", "amp_offset_v", "amp_c2", "amp_c3", "coarse_offset_v", "coarse_noise_v",
                      "backend_offset_v", "backend_noise_v", "input_noise_v", "coarse_ns", "amp_ns",
                      "backend_ns", "handover_wait_ns", "input_gain_error", "input_c2"])


class CharacteriseError(Exception):
    pass


# Header with the supply and temperature overridden

def corner_header(source, target, vdd=None, temp=None):
    """Copy of the signoff header with its vdd parameter and .temp line replaced where asked."""
    try:
        text = open(source).read()
    except OSError as error:
        raise CharacteriseError(f"cannot read the header {source}: {error}") from error
    replacements = []
    if vdd is not None:
        replacements.append((r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={float(vdd):g}"))
    if temp is not None:
        replacements.append((r"^\.temp\s+\S+\s*$", f".temp {float(temp):g}"))
    for pattern, line in replacements:
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise CharacteriseError(f"{source}: expected one line matching {pattern!r}, found {count}")
    with open(target, "w") as out:
        out.write(text)
    return target


def header_value(path, pattern):
    match = re.search(pattern, open(path).read(), flags=re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharacteriseError(f"{path}: no line matching {pattern!r}")
    return float(match.group(1))


# Piecewise-linear sources

class Pwl:
    """A source that holds each level and moves to the next in EDGE_NS."""

    def __init__(self, start):
        self.points = [(0.0, start)]

    def to(self, at_ns, level):
        last_time, last_level = self.points[-1]
        if at_ns < last_time:
            raise CharacteriseError(f"source step at {at_ns} ns comes before {last_time} ns")
        self.points.append((at_ns, last_level))
        self.points.append((at_ns + EDGE_NS, level))
        return self

    def ramp(self, start_ns, stop_ns, start_level, stop_level):
        self.to(start_ns, start_level)
        self.points.append((stop_ns, stop_level))
        return self

    def pulses(self, start_ns, count, period_ns, high_ns, level):
        for index in range(count):
            rise = start_ns + index * period_ns
            self.to(rise, level)
            self.to(rise + high_ns, 0.0)
        return self

    def text(self):
        return "pwl(" + " ".join(f"{t:.4f}n {v:.6g}" for t, v in self.points) + ")"


# Block transient: coarse steps, coarse comparator, amplifier staircase, backend steps and comparator

def block_schedule():
    """Times in ns of every phase of the block transient."""
    schedule = {"sample": SAMPLE_NS}
    at = SAMPLE_NS + 1.0
    coarse_edges = []
    for trial in range(1, 7):
        for side in ("dp", "dn"):
            coarse_edges.append((f"{side}{trial}", at))
            at += COARSE_EDGE_SPACING_NS
    schedule["coarse_edges"] = coarse_edges
    schedule["coarse_release"] = at
    schedule["coarse_ramp_start"] = at + 2.0
    schedule["coarse_clock_start"] = at + 2.5
    at = schedule["coarse_ramp_start"] + RAMP_DECISIONS * RAMP_PERIOD_NS + 1.0
    schedule["coarse_ramp_stop"] = at
    handovers = []
    for index, level in enumerate(STAIRCASE_V):
        sample = at + TRACK_NS
        handover = sample + 0.5
        release = handover + AMP_WINDOW_NS
        handovers.append({"level": level, "track": at, "sample": sample, "handover": handover,
                          "release": release})
        at = release + RESET_NS - TRACK_NS
    # the last handover holds its output for the backend runs
    last = handovers[-1]
    last["release"] = None
    schedule["handovers"] = handovers
    at = last["handover"] + AMP_WINDOW_NS
    backend_edges = []
    for trial in range(1, BACKEND_SWITCHED_TRIALS + 1):
        for side in ("dp", "dn"):
            backend_edges.append((f"{side}{trial}", at))
            at += BACKEND_EDGE_SPACING_NS
    schedule["backend_edges"] = backend_edges
    schedule["backend_release"] = at
    schedule["backend_ramp_start"] = at + 1.0
    schedule["backend_clock_start"] = at + 1.5
    at = schedule["backend_ramp_start"] + BACKEND_RAMP_DECISIONS * BACKEND_RAMP_PERIOD_NS + 1.0
    schedule["backend_ramp_stop"] = at

    # the amplifier idles again, as it does during a coarse conversion
    schedule["amp_idle"] = at
    extremes = []
    for level, bits in EXTREMES:
        sample = at + EXTREME_TRACK_NS
        trials = sample + 0.5
        read = trials + EXTREME_SETTLE_NS
        extremes.append({"level": level, "bits": bits, "track": at, "sample": sample, "trials": trials,
                         "read": read, "clear": read + 0.2})
        at = read + 0.5
    schedule["extremes"] = extremes
    schedule["stop"] = at
    return schedule


BLOCK_COLUMNS = ["time", "cdiff", "bdiff", "v(amp)", "v(done)", "v(cclk)", "v(coutp)", "v(coutn)",
                 "v(bclk)", "v(boutp)", "v(boutn)", "v(cinp)", "v(cinn)", "v(btp)", "v(btn)",
                 "v(xcore.sna)", "v(xcore.snb)", "v(xcore.spa)", "v(xcore.spb)",
                 "v(xccmp.dip)", "v(xccmp.din)", "v(xcore.pn)", "v(xcore.pp)", "vd"]


def block_deck(header, netlist, vdd):
    schedule = block_schedule()
    high = vdd

    track = Pwl(0.0).to(3.0, high).to(schedule["sample"], 0.0).to(schedule["coarse_release"] + 0.5, high)
    amp = Pwl(0.0)
    for step in schedule["handovers"]:
        if step["track"] > schedule["coarse_ramp_stop"]:
            track.to(step["track"], high)
        track.to(step["sample"], 0.0)
        amp.to(step["handover"], high)
        if step["release"] is not None:
            amp.to(step["release"], 0.0)
    amp.to(schedule["amp_idle"], 0.0)
    for extreme in schedule["extremes"]:
        track.to(extreme["track"], high).to(extreme["sample"], 0.0)

    # the input moves only while the switches are off, except for the comparator's ramp
    ramp_start = schedule["coarse_ramp_start"]
    source = Pwl(0.0).to(ramp_start - 1.0, -COARSE_RAMP_V)
    source.ramp(ramp_start, ramp_start + RAMP_DECISIONS * RAMP_PERIOD_NS, -COARSE_RAMP_V, COARSE_RAMP_V)
    change = schedule["coarse_ramp_stop"] - 0.5
    for step in schedule["handovers"]:
        source.to(change, step["level"])
        change = (step["release"] or 0.0) + 1.0
    for extreme in schedule["extremes"]:
        source.to(extreme["track"], extreme["level"])

    coarse = {f"{side}{trial}": Pwl(0.0) for trial in range(1, 7) for side in ("dp", "dn")}
    for name, at in schedule["coarse_edges"]:
        coarse[name].to(at, high)
    for name in coarse:
        coarse[name].to(schedule["coarse_release"], 0.0)
    for extreme in schedule["extremes"]:
        for trial, bit in enumerate(extreme["bits"], start=1):
            name = f"{'dp' if bit else 'dn'}{trial}"
            coarse[name].to(extreme["trials"], high).to(extreme["clear"], 0.0)
    backend = {f"{side}{trial}": Pwl(0.0) for trial in range(1, BACKEND_SWITCHED_TRIALS + 1)
               for side in ("dp", "dn")}
    for name, at in schedule["backend_edges"]:
        backend[name].to(at, high)
    for name in backend:
        backend[name].to(schedule["backend_release"], 0.0)

    cclk = Pwl(0.0).pulses(schedule["coarse_clock_start"], RAMP_DECISIONS, RAMP_PERIOD_NS, RAMP_HIGH_NS, high)
    bclk = Pwl(0.0).pulses(schedule["backend_clock_start"], BACKEND_RAMP_DECISIONS, BACKEND_RAMP_PERIOD_NS,
                           BACKEND_RAMP_HIGH_NS, high)
    swing = BACKEND_RAMP_V * BACKEND_PLATE_F / INJECTION_F / 2
    bramp_start = schedule["backend_ramp_start"]
    bramp_stop = bramp_start + BACKEND_RAMP_DECISIONS * BACKEND_RAMP_PERIOD_NS
    injection_p = Pwl(0.0).to(bramp_start - 0.5, -swing).ramp(bramp_start, bramp_stop, -swing, swing)
    injection_n = Pwl(0.0).to(bramp_start - 0.5, swing).ramp(bramp_start, bramp_stop, swing, -swing)

    lines = [f"block characterisation\n.include {header}\n.include {netlist}\n.option klu\n",
             "* supplies and references",
             "Vdd vdd 0 {vdd}\nVss vss 0 0",
             "Vrefp refp 0 {vrefp}\nRrefp refp vrefp 10\nVrefn refn 0 {vrefn}\nRrefn refn vrefn 10",
             "Vcm cm 0 {vcm}\nRcm cm vcm 10\n",
             "* input through the sampling switches",
             f"Vd vd 0 {source.text()}",
             "Bp inpraw 0 V = {vcm} + v(vd) / 2\nBn innraw 0 V = {vcm} - v(vd) / 2",
             "Rinp inpraw inp 100\nRinn innraw inn 100",
             f"Vtrack trackraw 0 {track.text()}\nRtrack trackraw track 100",
             "Xswp inp cinp track vdd vss bootstrap_switch\nXswn inn cinn track vdd vss bootstrap_switch\n",
             "* coarse arrays, wired as in the converter"]
    for name, pwl in coarse.items():
        lines.append(f"Vc{name} c{name}raw 0 {pwl.text()}\nRc{name} c{name}raw c{name} 100")
    dp = " ".join(f"cdp{trial}" for trial in range(1, 7))
    dn = " ".join(f"cdn{trial}" for trial in range(1, 7))
    lines += [f"Xcoarsep cinp vrefp vrefn {dp} {dn} vdd vss coarse_cdac",
              f"Xcoarsen cinn vrefp vrefn {dn} {dp} vdd vss coarse_cdac\n",
              "* coarse comparator",
              f"Vcclk cclkraw 0 {cclk.text()}\nRcclk cclkraw cclk 100",
              "Xccmp cinp cinn cclk coutp coutn vdd vss coarse_comparator",
              "Ccoutp coutp 0 5f\nCcoutn coutn 0 5f\n",
              "* residue core with its backend comparator",
              f"Vamp amp 0 {amp.text()}",
              f"Vbclk bclkraw 0 {bclk.text()}\nRbclk bclkraw bclk 50",
              "Xcore cinp cinn btp btn amp done bclk boutp boutn vcm vdd vss residue_core",
              "Cboutp boutp 0 8f\nCboutn boutn 0 8f\n",
              "* backend arrays, wired as in the converter"]
    for name, pwl in backend.items():
        lines.append(f"Vb{name} b{name}raw 0 {pwl.text()}\nRb{name} b{name}raw b{name} 100")
    dp = " ".join(f"bdp{trial}" for trial in range(1, BACKEND_SWITCHED_TRIALS + 1))
    dn = " ".join(f"bdn{trial}" for trial in range(1, BACKEND_SWITCHED_TRIALS + 1))
    lines += [f"Xbackp btp vrefp vrefn {dp} {dn} vdd vss backend_cdac",
              f"Xbackn btn vrefp vrefn {dn} {dp} vdd vss backend_cdac\n",
              "* ramp on the held backend plates through small injection capacitors",
              f"Vinjp injp 0 {injection_p.text()}\nCinjp injp btp {INJECTION_F:.3e}",
              f"Vinjn injn 0 {injection_n.text()}\nCinjn injn btn {INJECTION_F:.3e}\n"]
    saved = " ".join(BLOCK_COLUMNS[3:-1])
    # Fifteen digits, so that the sub-picosecond steps that ngspice takes at some comparator
    # edges do not print as repeated times (one ss mismatch sample did).
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
              "option noinit", f"tran 0.1n {schedule['stop']:.3f}n",
              "let cdiff = v(cinp) - v(cinn)", "let bdiff = v(btp) - v(btn)", "let vd = v(vd)",
              f"wrdata block.txt cdiff bdiff {saved} vd",
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", schedule


def read_columns(path, columns):
    try:
        with open(path) as source:
            header = source.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from error
    if header != columns:
        raise CharacteriseError(f"{path}: columns {header}, expected {columns}")
    if data.shape[0] < 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise CharacteriseError(f"{path}: no usable waveform")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CharacteriseError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(columns)}


# Figure extraction

def at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise CharacteriseError(f"time {when:.3e} s is outside the waveform")
    return float(np.interp(when, times, values))


def crossing(times, values, level, after, rising=True):
    """First crossing of level after a time, linearly interpolated, or None."""
    times = np.asarray(times)
    values = np.asarray(values)
    above = values >= level
    index = np.where((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    index = index[times[index + 1] > after]
    if len(index) == 0:
        return None
    first = index[0]
    t0, t1, v0, v1 = times[first], times[first + 1], values[first], values[first + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def edge_moves(times, values, edges, spacing):
    """Move of a held value across each control edge: settled just before the next edge less
    just before this one. Edges and spacing in seconds."""
    moves = []
    for edge in edges:
        moves.append(at(times, values, edge + spacing - READ_BEFORE_EDGE)
                     - at(times, values, edge - READ_BEFORE_EDGE))
    return moves


def trial_steps(moves, ideal):
    """Step of each trial from its two edges: dp lowers the differential plate, dn raises it.

    The model has one step a trial, so the two directions, which come from the opposite halves
    of both arrays, are averaged."""
    if len(moves) != 2 * len(ideal):
        raise CharacteriseError(f"{len(moves)} edges for {len(ideal)} trials")
    steps = []
    for trial, nominal in enumerate(ideal):
        down, up = moves[2 * trial], moves[2 * trial + 1]
        if down >= 0 or up <= 0:
            raise CharacteriseError(f"trial {trial + 1}: the plate moved {down:+.4f} V and {up:+.4f} V, "
                                    "expected down then up")
        step = (up - down) / 2
        if not 0.7 * nominal < step < 1.3 * nominal:
            raise CharacteriseError(f"trial {trial + 1}: step {step:.5f} V is far from {nominal} V")
        steps.append(step)
    return steps


def comparator_trip(times, vin, clk, outp, outn):
    """Input at which a clocked comparator's decision changes sign, from a slow ramp.

    Each clock gives one decision read just before the clock falls, against the input at the
    rising edge. The trip is halfway between the highest input decided low and the lowest
    decided high."""
    level = 0.5 * np.max(clk)
    if level <= 0:
        raise CharacteriseError("the comparator clock never rises")
    decisions = []
    after = times[0]
    while True:
        rise = crossing(times, clk, level, after)
        if rise is None:
            break
        fall = crossing(times, clk, level, rise, rising=False)
        if fall is None:
            break
        read = fall - READ_BEFORE_EDGE
        difference = at(times, outp, read) - at(times, outn, read)
        if abs(difference) >= RESOLVED_V:
            decisions.append((at(times, vin, rise), difference > 0))
        after = fall
    low = [value for value, high in decisions if not high]
    high = [value for value, high in decisions if high]
    if not low or not high:
        raise CharacteriseError("the comparator does not trip inside the ramp")
    ordered = sorted(decisions)
    if ordered[0][1] or not ordered[-1][1]:
        raise CharacteriseError("the decisions run against the input")
    flips = sum(1 for first, second in zip(decisions, decisions[1:]) if first[1] != second[1])
    if flips > MAX_DECISION_FLIPS:
        raise CharacteriseError(f"the decisions change sign {flips} times along the ramp")
    return 0.5 * (max(low) + min(high))


def amplifier_polynomial(inputs, outputs):
    """Gain, offset, c2 and c3 of y = g x + c2 x^2 + c3 x^3 with x = input - offset.

    A cubic is fitted in the input, its zero next to the linear estimate is the offset, and the
    cubic is expanded again about it."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) != len(outputs) or len(inputs) < 5:
        raise CharacteriseError("the amplifier fit needs at least five points")
    if len(set(np.round(inputs, 6))) < 5:
        raise CharacteriseError("the amplifier fit needs five distinct inputs")
    cubic = np.polynomial.Polynomial.fit(inputs, outputs, 3).convert()
    coefficients = np.pad(cubic.coef, (0, 4 - len(cubic.coef)))
    if coefficients[1] <= 0:
        raise CharacteriseError(f"the amplifier slope {coefficients[1]:.3f} is not positive")
    offset = -coefficients[0] / coefficients[1]
    derivative = cubic.deriv()
    for _ in range(20):
        offset -= cubic(offset) / derivative(offset)
    if not abs(offset) < 0.5 * np.ptp(inputs):
        raise CharacteriseError(f"the amplifier offset {offset:.4f} V lies outside the inputs")
    gain = float(derivative(offset))
    c2 = float(cubic.deriv(2)(offset) / 2)
    c3 = float(coefficients[3])
    if gain <= 0:
        raise CharacteriseError(f"the amplifier gain {gain:.3f} is not positive")
    return gain, float(offset), c2, c3


def block_figures(wave, schedule):
    times = wave["time"]
    ns = 1e-9
    figures = {}

    moves = edge_moves(times, wave["cdiff"], [at_ns * ns for _, at_ns in schedule["coarse_edges"]],
                       COARSE_EDGE_SPACING_NS * ns)
    for trial, step in enumerate(trial_steps(moves, COARSE_IDEAL_V), start=1):
        figures[f"coarse_step_{trial}_v"] = step

    window = (times >= schedule["coarse_ramp_start"] * ns) & (times <= schedule["coarse_ramp_stop"] * ns)
    figures["coarse_offset_v"] = comparator_trip(times[window], wave["cdiff"][window], wave["v(cclk)"][window],
                                                 wave["v(coutp)"][window], wave["v(coutn)"][window])

    inputs, outputs, delays, sampling = [], [], [], []
    level = 0.5 * np.max(wave["v(amp)"])
    for step in schedule["handovers"]:
        handover = crossing(times, wave["v(amp)"], level, step["handover"] * ns - 0.2 * ns)
        if handover is None or handover > step["handover"] * ns + 0.5 * ns:
            raise CharacteriseError(f"no handover at {step['handover']} ns")
        done = crossing(times, wave["v(done)"], level, handover)
        limit = (step["release"] or step["handover"] + AMP_WINDOW_NS) * ns
        if done is None or done > limit - SETTLE_AFTER_DONE:
            raise CharacteriseError(f"amplifier done missing after the handover at {step['handover']} ns")
        inputs.append(at(times, wave["cdiff"], handover))
        outputs.append(at(times, wave["bdiff"], done + SETTLE_AFTER_DONE))
        delays.append(done - handover)
        sampling.append(at(times, wave["cdiff"], step["sample"] * ns + 0.4 * ns) - step["level"])
    gain, offset, c2, c3 = amplifier_polynomial(inputs, outputs)
    figures.update(amp_gain=gain, amp_offset_v=offset, amp_c2=c2, amp_c3=c3)
    figures["amp_ns"] = float(np.mean(delays)) / ns

    moves = edge_moves(times, wave["bdiff"], [at_ns * ns for _, at_ns in schedule["backend_edges"]],
                       BACKEND_EDGE_SPACING_NS * ns)
    steps = trial_steps(moves, BACKEND_IDEAL_V[:BACKEND_SWITCHED_TRIALS])
    for trial, step in enumerate(steps, start=1):
        figures[f"backend_step_{trial}_v"] = step
    # The last backend trial switches no capacitor, so its step never reaches a decision; it is
    # given half of the fifth trial's measured step to keep the model's binary search whole.
    figures["backend_step_6_v"] = steps[-1] / 2

    start = schedule["backend_ramp_start"] * ns
    window = (times >= start) & (times <= schedule["backend_ramp_stop"] * ns)
    figures["backend_offset_v"] = comparator_trip(times[window], wave["bdiff"][window], wave["v(bclk)"][window],
                                                  wave["v(boutp)"][window], wave["v(boutn)"][window])

    # error of the input path near the ends of the range, against the array's measured steps
    steps = [figures[f"coarse_step_{trial}_v"] for trial in range(1, 7)]
    errors = {}
    for extreme in schedule["extremes"]:
        expected = extreme["level"] - sum(step if bit else -step for step, bit in zip(steps, extreme["bits"]))
        errors[extreme["level"]] = at(times, wave["cdiff"], extreme["read"] * ns) - expected
    figures["input_gain_error"], figures["input_c2"] = input_error(errors)

    # operating points for the noise runs: the zero-residue handover and the comparator decisions
    last = schedule["handovers"][-1]
    handover = last["handover"] * ns
    middle = handover + 0.5 * delays[-1]
    bias = {name: at(times, wave[f"v(xcore.{name})"], middle) for name in ("sna", "snb", "spa", "spb")}
    bias.update(oa=at(times, wave["v(btn)"], middle), ob=at(times, wave["v(btp)"], middle),
                inp=at(times, wave["v(cinp)"], middle), inn=at(times, wave["v(cinn)"], middle),
                held_p=at(times, wave["v(btp)"], start), held_n=at(times, wave["v(btn)"], start),
                cin_p=at(times, wave["v(cinp)"], schedule["coarse_ramp_start"] * ns),
                cin_n=at(times, wave["v(cinn)"], schedule["coarse_ramp_start"] * ns),
                amp_window=delays[-1])
    bias["coarse_window"] = decision_window(times, wave["v(cclk)"], wave["v(xccmp.dip)"], wave["v(xccmp.din)"],
                                            schedule["coarse_clock_start"] * ns)
    bias["backend_window"] = decision_window(times, wave["v(bclk)"], wave["v(xcore.pn)"], wave["v(xcore.pp)"],
                                             schedule["backend_clock_start"] * ns)
    diagnostics = {"sampling_error_v": sampling, "staircase_in_v": inputs, "staircase_out_v": outputs,
                   "done_ns": [delay / ns for delay in delays]}
    return figures, bias, diagnostics


def input_error(errors):
    """Linear and square terms of the input path's error e(v) = g v + c2 v^2, from the errors at
    -V and +V, with e(0) = 0 since the steps are measured about a zero input."""
    if len(errors) != 2:
        raise CharacteriseError(f"input error needs two extremes, got {len(errors)}")
    (low, error_low), (high, error_high) = sorted(errors.items())
    if not (low < 0 < high and abs(low + high) < 1e-9):
        raise CharacteriseError(f"input error extremes {low} and {high} are not symmetric about zero")
    if not (np.isfinite(error_low) and np.isfinite(error_high)):
        raise CharacteriseError("input error is not finite")
    gain_error = (error_high - error_low) / (2 * high)
    c2 = (error_high + error_low) / (2 * high * high)
    return gain_error, c2


def decision_window(times, clk, side_a, side_b, start):
    """Shortest time over the ramp from a clock rise until either integrating node has fallen
    by 0.45 V, the window through which the comparator sees its input noise."""
    level = 0.5 * np.max(clk)
    windows = []
    after = start - 0.1e-9
    while True:
        rise = crossing(times, clk, level, after)
        if rise is None:
            break
        top = max(at(times, side_a, rise), at(times, side_b, rise))
        falls = [crossing(times, node, top - 0.45, rise, rising=False) for node in (side_a, side_b)]
        falls = [fall for fall in falls if fall is not None]
        if falls:
            windows.append(min(falls) - rise)
        after = rise + 0.1e-9
    windows = [window for window in windows if window > 0]
    if not windows:
        raise CharacteriseError("the comparator's integrating nodes never fall")
    return float(np.median(windows))


# Timing transient: coarse loop, backend loop and the clock generator's interlock

TIMING_COLUMNS = ["time", "v(ctrack)", "v(cdone)", "v(bamp)", "v(fdone)", "v(bdone)", "v(gamp)", "v(gbdone)"]


def timing_deck(header, netlist, root):
    sample = LOOP_SAMPLE_NS
    includes = "\n".join(f".include {os.path.join(root, level)}" for level in
                         ("cells/coarse_sequencer.spice", "cells/backend_sequencer.spice"))
    zeros = " ".join(["0"] * 6)
    text = f"""timing characterisation
.include {header}
.include {netlist}
{includes}
.option klu

Vdd vdd 0 {{vdd}}
Vrefp refp 0 {{vrefp}}
Rrefp refp vrefp 10
Vrefn refn 0 {{vrefn}}
Rrefn refn vrefn 10
Vcm cm 0 {{vcm}}
Rcm cm vcm 10

* coarse loop from the sampling edge to coarse done, with the residue core idle as its load
* The loop is held in reset through the operating point, which does not converge with the
* trial latches free.
Vcinp inpraw 0 {{vcm + {LOOP_INPUT_V / 2}}}
Vcinn innraw 0 {{vcm - {LOOP_INPUT_V / 2}}}
Rcinp inpraw inp 100
Rcinn innraw inn 100
Vctrack ctrack 0 pwl(0 0 1n 0 1.05n {{vdd}} {sample}n {{vdd}} {sample + EDGE_NS}n 0)
Vcrst crst 0 pwl(0 {{vdd}} 0.9n {{vdd}} 1n 0)
Xswp inp ctp ctrack vdd 0 bootstrap_switch
Xswn inn ctn ctrack vdd 0 bootstrap_switch
Xcdacp ctp vrefp vrefn cdp1 cdp2 cdp3 cdp4 cdp5 cdp6 cdn1 cdn2 cdn3 cdn4 cdn5 cdn6 vdd 0 coarse_cdac
Xcdacn ctn vrefp vrefn cdn1 cdn2 cdn3 cdn4 cdn5 cdn6 cdp1 cdp2 cdp3 cdp4 cdp5 cdp6 vdd 0 coarse_cdac
Xccmp ctp ctn clkc coutp coutn vdd 0 coarse_comparator
Xcseq coutp coutn clkc ctrack crst 0 {zeros} 0 0
+ cdp1 cdp2 cdp3 cdp4 cdp5 cdp6 cdn1 cdn2 cdn3 cdn4 cdn5 cdn6 cdone cr5 cr4 cr3 cr2 cr1 cr0 crpar vdd 0
+ coarse_sequencer
Xcres ctp ctn cbtp cbtn 0 cfdone 0 cboutp cboutn vcm vdd 0 residue_core

* backend loop from amplifier done to backend done, on a held residue of a few mV
Vbinp bcinp 0 {{vcm + 0.0031}}
Vbinn bcinn 0 {{vcm - 0.0031}}
Vbamp bamp 0 pwl(0 0 {LOOP_HANDOVER_NS}n 0 {LOOP_HANDOVER_NS + 0.1}n {{vdd}})
Xbres bcinp bcinn btp btn bamp fdone bclk boutp boutn vcm vdd 0 residue_core
Xbdacp btp vrefp vrefn bdp1 bdp2 bdp3 bdp4 bdp5 bdn1 bdn2 bdn3 bdn4 bdn5 vdd 0 backend_cdac
Xbdacn btn vrefp vrefn bdn1 bdn2 bdn3 bdn4 bdn5 bdp1 bdp2 bdp3 bdp4 bdp5 vdd 0 backend_cdac
Xbseq boutp boutn bclk bamp fdone bdp1 bdp2 bdp3 bdp4 bdp5 bdn1 bdn2 bdn3 bdn4 bdn5
+ b5 b4 b3 b2 b1 b0 bdone bstrobe vdd 0 backend_sequencer

* clock generator: the second handover waits for the first sample's backend reset
* Coarse done, amplifier done and backend done are behavioural here and follow amp as the
* blocks do: they are set at fixed times and cleared while amp is low.
Vgclk gclk 0 pwl(0 {{vdd}} 2n {{vdd}} 2.1n 0 4n 0 4.1n {{vdd}} 6n {{vdd}} 6.1n 0 10n 0 10.1n {{vdd}} 20n {{vdd}} 20.1n 0 22n 0 22.1n {{vdd}})
Vgrst grst 0 pwl(0 0 1n 0 1.1n {{vdd}})
Bgcd gcdone 0 V = {{vdd}} * ((time > 13n) * (time < 20.5n) + (time > 25n))
Bgfd gfdone 0 V = {{vdd}} * (v(gamp) > {{vdd / 2}}) * (time > 16n)
Bgbd gbdone 0 V = {{vdd}} * (v(gamp) > {{vdd / 2}}) * (time > 19n)
Xgen gclk grst gcdone gfdone gbdone gtrack grstl grst_sync_n gpar gamp vdd 0 clock_gen

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
tran 0.1n {LOOP_STOP_NS}n
wrdata timing.txt {" ".join(TIMING_COLUMNS[1:])}
rusage all
.endc
.end
"""
    return text


def timing_figures(wave, vdd):
    times = wave["time"]
    ns = 1e-9
    level = vdd / 2
    sample = crossing(times, wave["v(ctrack)"], level, LOOP_SAMPLE_NS * ns - 0.5 * ns, rising=False)
    coarse_done = crossing(times, wave["v(cdone)"], level, LOOP_SAMPLE_NS * ns)
    if sample is None or coarse_done is None:
        raise CharacteriseError("the coarse loop gave no coarse done")
    handover = crossing(times, wave["v(bamp)"], level, 0.0)
    fdone = crossing(times, wave["v(fdone)"], level, handover)
    bdone = crossing(times, wave["v(bdone)"], level, fdone or handover)
    if handover is None or fdone is None or bdone is None:
        raise CharacteriseError("the backend loop gave no backend done")
    first_backend_done = crossing(times, wave["v(gbdone)"], level, 0.0)
    if first_backend_done is None:
        raise CharacteriseError("the clock generator never handed over")
    amp_fall = crossing(times, wave["v(gamp)"], level, first_backend_done, rising=False)
    second = crossing(times, wave["v(gamp)"], level, amp_fall or first_backend_done)
    if amp_fall is None or second is None:
        raise CharacteriseError("the clock generator gave no second handover")
    return {"coarse_ns": (coarse_done - sample) / ns, "backend_ns": (bdone - fdone) / ns,
            "handover_wait_ns": (second - first_backend_done) / ns, "loop_amp_ns": (fdone - handover) / ns}


# Noise: plate capacitances from .ac, amplifier and comparators from .noise

def noise_deck(header, netlist, bias, vdd):
    arrays = []
    for tag in ("c", "b"):
        arrays.append(f"""Xcoarsep{tag} cinp{tag} vrefp vrefn 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 coarse_cdac
Xcoarsen{tag} cinn{tag} vrefp vrefn 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 coarse_cdac
Xbackp{tag} btp{tag} vrefp vrefn 0 0 0 0 0 0 0 0 0 0 vdd 0 backend_cdac
Xbackn{tag} btn{tag} vrefp vrefn 0 0 0 0 0 0 0 0 0 0 vdd 0 backend_cdac
Xswp{tag} cinp_in{tag} cinp{tag} 0 vdd 0 bootstrap_switch
Rinp{tag} cm cinp_in{tag} 100
Xswn{tag} cinn_in{tag} cinn{tag} 0 vdd 0 bootstrap_switch
Rinn{tag} cm cinn_in{tag} 100
Xcmp{tag} cinp{tag} cinn{tag} 0 outp{tag} outn{tag} vdd 0 coarse_comparator
Xcore{tag} cinp{tag} cinn{tag} btp{tag} btn{tag} amp{tag} done{tag} 0 boutp{tag} boutn{tag} vcm vdd 0 residue_core
Rbias1{tag} cinp{tag} cm 1g
Rbias2{tag} cinn{tag} cm 1g
Rbias3{tag} btp{tag} cm 1g
Rbias4{tag} btn{tag} cm 1g""")
    return f"""noise characterisation
.include {header}
.include {netlist}

Vdd vdd 0 {{vdd}}
Vrefp refp 0 {{vrefp}}
Rrefp refp vrefp 10
Vrefn refn 0 {{vrefn}}
Rrefn refn vrefn 10
Vcm cm 0 {{vcm}}
Rcm cm vcm 10

* plate capacitances: the coarse plate idle, the backend plate held after done
* 1 Gohm bias paths, far above the 300 kohm of 0.5 pF at 1 MHz
{arrays[0]}
Vampc ampc 0 0
Iprobec 0 cinpc dc 0 ac 1
{arrays[1]}
Vampb ampb 0 {{vdd}}
Iprobeb 0 btpb dc 0 ac 1

* amplifier with its sources and outputs held at mid-window values
Vsig inp_node 0 dc {bias['inp']:.6f} ac 1
Binv inn_node 0 V = {bias['inp'] + bias['inn']:.6f} - v(inp_node)
Vampa ampa 0 {{vdd}}
Xcorea inp_node inn_node abtp abtn ampa adone_held 0 aboutp aboutn vcm vdd 0 residue_core
Vadone adone_held 0 0
Vsna xcorea.sna 0 {bias['sna']:.6f}
Vsnb xcorea.snb 0 {bias['snb']:.6f}
Vspa xcorea.spa 0 {bias['spa']:.6f}
Vspb xcorea.spb 0 {bias['spb']:.6f}
Vabp abtp 0 {bias['ob']:.6f}
Vabn abtn 0 {bias['oa']:.6f}
Hap asense_p 0 Vabp 1
Han asense 0 Vabn 1
Eadiff aout 0 asense_p asense 1

* backend comparator at the start of its decision
Vbsig bin_p 0 dc {bias['held_p']:.6f} ac 1
Bbinv bin_n 0 V = {bias['held_p'] + bias['held_n']:.6f} - v(bin_p)
Vampk ampk 0 {{vdd}}
Xcorek vcm vcm bin_p bin_n ampk kdone vdd kboutp kboutn vcm vdd 0 residue_core
Vkpn xcorek.pn 0 {vdd - 0.2:.4f}
Vkpp xcorek.pp 0 {vdd - 0.2:.4f}
Vkln xcorek.ln 0 {{vdd}}
Vklp xcorek.lp 0 {{vdd}}
Hkp ksense_p 0 Vkpn 1
Hkn ksense 0 Vkpp 1
Ekdiff kout 0 ksense_p ksense 1

* coarse comparator at the start of its decision
Vcsig cin_p 0 dc {bias['cin_p']:.6f} ac 1
Bcinv cin_n 0 V = {bias['cin_p'] + bias['cin_n']:.6f} - v(cin_p)
Xcmpk cin_p cin_n vdd koutp koutn vdd 0 coarse_comparator
Vkdip xcmpk.dip 0 {vdd - 0.2:.4f}
Vkdin xcmpk.din 0 {vdd - 0.2:.4f}
Vkop koutp 0 {{vdd}}
Vkon koutn 0 {{vdd}}
Hcp csense_p 0 Vkdip 1
Hcn csense 0 Vkdin 1
Ecdiff cout 0 csense_p csense 1

.control
set num_threads=1
op
ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}
let coarse_z = mag(v(cinpc))
let backend_z = mag(v(btpb))
echo $&coarse_z $&backend_z > capacitance.txt
noise v(aout) vsig dec 20 1k 2t
setplot noise1
wrdata amplifier_spectrum.txt inoise_spectrum
noise v(kout) vbsig dec 20 1k 2t
setplot noise3
wrdata backend_spectrum.txt inoise_spectrum
noise v(cout) vcsig dec 20 1k 2t
setplot noise5
wrdata coarse_spectrum.txt inoise_spectrum
rusage all
.endc
.end
"""


def spectrum(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise CharacteriseError(f"{path}: unexpected spectrum")
    return data[:, 0], data[:, 1] ** 2


def noise_figures(workdir, bias, celsius):
    try:
        values = np.loadtxt(os.path.join(workdir, "capacitance.txt"), ndmin=1)
    except (OSError, ValueError) as error:
        raise CharacteriseError(f"cannot read the plate impedances: {error}") from error
    if values.shape != (2,):
        raise CharacteriseError("capacitance.txt: expected two impedances")
    coarse = nf.capacitance_from_ac(AC_FREQUENCY, values[0])
    backend = nf.capacitance_from_ac(AC_FREQUENCY, values[1])
    if not 0.3e-12 < coarse < 2e-12 or not 0.1e-12 < backend < 1e-12:
        raise CharacteriseError(f"plate capacitances {coarse:.3e} and {backend:.3e} F are not plausible")
    amplifier = nf.windowed_variance(*spectrum(os.path.join(workdir, "amplifier_spectrum.txt")),
                                     bias["amp_window"])
    backend_comparator = nf.windowed_variance(*spectrum(os.path.join(workdir, "backend_spectrum.txt")),
                                              bias["backend_window"])
    coarse_comparator = nf.windowed_variance(*spectrum(os.path.join(workdir, "coarse_spectrum.txt")),
                                             bias["coarse_window"])
    # The backend reset's kT/C is sampled once a conversion, so it goes into the input noise,
    # referred through the nominal gain, and not into the per-decision comparator noise.
    sampled = (nf.ktc_differential(coarse, celsius) + amplifier
               + nf.ktc_differential(backend, celsius) / NOMINAL_GAIN ** 2)
    return {"input_noise_v": float(np.sqrt(sampled)), "coarse_noise_v": float(np.sqrt(coarse_comparator)),
            "backend_noise_v": float(np.sqrt(backend_comparator)),
            "coarse_plate_f": coarse, "backend_plate_f": backend}


# Running

def run_deck(workdir, name, text, timeout_s=900):
    deck = os.path.join(workdir, f"{name}.sp")
    with open(deck, "w") as out:
        out.write(text)
    log = os.path.join(workdir, f"{name}.log")
    started = time.time()
    try:
        cd.run_ngspice(deck, log, timeout_s=timeout_s)
    except cd.BenchError as error:
        raise CharacteriseError(str(error)) from error
    return time.time() - started


def characterise(root, workdir, vdd=None, temp=None, log=None):
    """All 27 block parameters at the corner of the signoff header, with vdd and temp overriding
    its supply and temperature when given."""
    os.makedirs(workdir, exist_ok=True)
    header = corner_header(cd.environment("SIGNOFF_HEADER"), os.path.join(workdir, "corner_header.spice"),
                           vdd, temp)
    netlist = cd.environment("SIGNOFF_NETLIST")
    supply = header_value(header, r"^\.param\s+vdd\s*=\s*(\S+)")
    celsius = header_value(header, r"^\.temp\s+(\S+)")

    block_text, schedule = block_deck(header, netlist, supply)
    seconds = {}
    seconds["block"] = run_deck(workdir, "block", block_text)
    wave = read_columns(os.path.join(workdir, "block.txt"), BLOCK_COLUMNS)
    parameters, bias, diagnostics = block_figures(wave, schedule)

    seconds["timing"] = run_deck(workdir, "timing", timing_deck(header, netlist, root))
    timing = timing_figures(read_columns(os.path.join(workdir, "timing.txt"), TIMING_COLUMNS), supply)
    for name in ("coarse_ns", "backend_ns", "handover_wait_ns"):
        parameters[name] = timing[name]

    seconds["noise"] = run_deck(workdir, "noise", noise_deck(header, netlist, bias, supply))
    noise = noise_figures(workdir, bias, celsius)
    for name in ("input_noise_v", "coarse_noise_v", "backend_noise_v"):
        parameters[name] = noise[name]

    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing or not all(np.isfinite(parameters[name]) for name in PARAMETER_NAMES):
        raise CharacteriseError(f"parameters missing or not finite: {missing}")
    if log is not None:
        log(f"characterised at vdd {supply:g} V, {celsius:g} C: block {seconds['block']:.1f} s, "
            f"timing {seconds['timing']:.1f} s, noise {seconds['noise']:.1f} s")
        log("  sampling error at the staircase inputs (mV): "
            + " ".join(f"{1e3 * value:+.3f}" for value in diagnostics["sampling_error_v"]))
        log("  amplifier done after handover (ns): " + " ".join(f"{value:.2f}" for value in diagnostics["done_ns"])
            + f", in the backend loop {timing['loop_amp_ns']:.2f}")
        log(f"  plates: coarse {noise['coarse_plate_f'] * 1e15:.1f} fF, backend {noise['backend_plate_f'] * 1e15:.1f} fF;"
            f" windows: amplifier {bias['amp_window'] * 1e9:.2f} ns, coarse comparator "
            f"{bias['coarse_window'] * 1e12:.0f} ps, backend comparator {bias['backend_window'] * 1e12:.0f} ps")
    return {name: float(parameters[name]) for name in PARAMETER_NAMES}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    arguments = parser.parse_args(argv)
    if not arguments.workdir:
        print("characterise: no run folder (SIGNOFF_DIR or --workdir)", file=sys.stderr)
        return 2
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    started = time.process_time()
    try:
        parameters = characterise(root, arguments.workdir, arguments.vdd, arguments.temp, log=print)
    except (CharacteriseError, cd.BenchError, nf.FigureError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"characterise_cpu_s = {time.process_time() - started + child_cpu():.1f}")
    return 0


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    sys.exit(main())
