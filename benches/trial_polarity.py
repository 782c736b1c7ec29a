#!/usr/bin/env python3
"""Trial polarity bench: the coarse loop on held plates, stepped finely across each trial's balance point."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts import converter_deck as cd  # noqa: E402
from scripts import ramp_figures as rf  # noqa: E402
from scripts import trial_polarity_figures as tpf  # noqa: E402

# scan, in uV
COARSE_SPAN_UV = 1500
COARSE_STEP_UV = 100
NARROW_STEP_UV = 25
FINE_STEP_UV = 5
FINE_MARGIN_UV = 150
MAX_FINE_PASSES = 3
MAX_CONVERSIONS = 400

# schedule, in ns
EDGE_NS = 0.08
RESET_FALL_NS = 0.5
FIRST_START_NS = 1.5
# The array's reset kicks the held plates by about 40 mV at ss, which decays with about 90 ps
# through the 10 ohm plate sources; after 2 ns of track it is down to about 0.02 uV.
TRACK_NS = 2.0
DELTA_CHANGE_NS = 0.3
READ_LEAD_NS = 0.2
PLATE_LEAD_NS = 0.1
# Conversion window from track falling to the read. Coarse done came at most 14.1 ns after track
# fell at tt, 24.1 ns at ss and 10.4 ns at ff over whole scans; a process not listed gets the longest.
# A supply below 1.8 V gets the longest too, because ff at 1.71 V and 85 C overran the ff window.
WINDOW_NS = {"tt": 17.0, "ss": 28.0, "ff": 13.0}
NOMINAL_VDD = 1.8

# ngspice
# A 10 ps step gave the same bands of bad trials as 5 ps, trial 1 at tt in 2 uV steps and trials
# 2 to 6 at ss in 1 uV steps, in a little over half the time; 20 ps moved decisions.
MAX_STEP_PS = 10
GRID_PS = 50
RUN_TIMEOUT_S = 1800

PLATE_TOLERANCE_UV = 0.5


def pwl(points):
    return "PWL(" + " ".join(f"{at:.4f}n {level:.10f}" for at, level in points) + ")"


def schedule(count, window_ns):
    """Start of each conversion and the end of the run, in ns."""
    starts = [FIRST_START_NS + index * (window_ns + TRACK_NS) for index in range(count)]
    return starts, starts[-1] + window_ns + EDGE_NS + 0.3


def scan_deck(root, title, deltas_uv, window_ns, vdd, common_mode):
    header = cd.environment("SIGNOFF_HEADER")
    netlist = cd.environment("SIGNOFF_NETLIST")
    starts, stop_ns = schedule(len(deltas_uv), window_ns)

    # track falls to start each conversion; the plates move while it is high
    track = [(0.0, vdd)]
    positive = [(0.0, common_mode + deltas_uv[0] * 0.5e-6)]
    negative = [(0.0, common_mode - deltas_uv[0] * 0.5e-6)]
    for index, start in enumerate(starts):
        if index:
            change = start - TRACK_NS + DELTA_CHANGE_NS
            for points, sign in ((positive, 1), (negative, -1)):
                points.append((change, common_mode + sign * deltas_uv[index - 1] * 0.5e-6))
                points.append((change + 0.1, common_mode + sign * deltas_uv[index] * 0.5e-6))
        end = start + window_ns
        track += [(start, vdd), (start + EDGE_NS, 0.0), (end, 0.0), (end + EDGE_NS, vdd)]

    dp = " ".join(f"cdp{trial}" for trial in range(1, 7))
    dn = " ".join(f"cdn{trial}" for trial in range(1, 7))
    saved = " ".join(["v(ctp)", "v(ctn)"] + [vector for _, vector in tpf.COLUMNS if vector.startswith("v(")])
    written = " ".join(vector for _, vector in tpf.COLUMNS)
    return f"""{title}
.include {header}
.include {netlist}
.include {os.path.join(root, "cells/coarse_sequencer.spice")}
.option klu

* supply and references
Vdd vdd 0 {{vdd}}
Vrefp refp_source 0 {{vrefp}}
Rrefp refp_source vrefp 10
Vrefn refn_source 0 {{vrefn}}
Rrefn refn_source vrefn 10

* top plates held at vcm +- delta/2 for a whole conversion
Vtp tp_source 0 {pwl(positive)}
Rtp tp_source ctp 10
Vtn tn_source 0 {pwl(negative)}
Rtn tn_source ctn 10

* track and reset; the loop is held in reset through the operating point
Vtrack track_source 0 {pwl(track)}
Rtrack track_source track 100
Vrst rst_source 0 {pwl([(0.0, vdd), (RESET_FALL_NS, vdd), (RESET_FALL_NS + EDGE_NS, 0.0)])}
Rrst rst_source rst 100

* coarse loop, wired as in ardent_core
Xcdacp ctp vrefp vrefn {dp} {dn} vdd 0 coarse_cdac
Xcdacn ctn vrefp vrefn {dn} {dp} vdd 0 coarse_cdac
Xccmp ctp ctn clkc coutp coutn vdd 0 coarse_comparator
Xcseq coutp coutn clkc track rst 0 0 0 0 0 0 0 0 0
+ {dp} {dn} cdone cr5 cr4 cr3 cr2 cr1 cr0 crpar vdd 0
+ coarse_sequencer

.control
set num_threads=1
set numdgt=12
* Only the 50 ps grid is kept; every accepted point of a scan would make a file of some 100 MB.
option interp
save {saved}
tran {GRID_PS}p {stop_ns:.4f}n 0 {MAX_STEP_PS}p
let plates = v(ctp) - v(ctn)
wrdata scan.txt {written}
rusage all
.endc
.end
"""


def run_scan(root, workdir, name, deltas_uv, window_ns, vdd, common_mode):
    """Levels of dp and dn at the end of every conversion, each conversion's delay to coarse
    done in seconds, and ngspice's CPU time."""
    folder = os.path.join(workdir, name)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "scan.sp")
    with open(deck, "w") as out:
        out.write(scan_deck(root, f"trial polarity, {name}", deltas_uv, window_ns, vdd, common_mode))
    before = os.times()
    log = cd.run_ngspice(deck, os.path.join(folder, "scan.log"), timeout_s=RUN_TIMEOUT_S)
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    elapsed = re.search(r"Total elapsed time \(seconds\) = (\S+)", log)

    time, signals = tpf.read_scan(os.path.join(folder, "scan.txt"))
    rows = tpf.conversions(time, signals["track"], signals["cdone"], vdd, READ_LEAD_NS * 1e-9)
    if len(rows) != len(deltas_uv):
        raise cd.BenchError(f"{name}: {len(rows)} conversions for {len(deltas_uv)} deltas")

    # the plates must hold the intended difference when each conversion starts
    plates = rf.value_at(time, signals["plates"], rows[:, 0] - PLATE_LEAD_NS * 1e-9) * 1e6
    error = np.abs(plates - np.asarray(deltas_uv))
    if np.max(error) > PLATE_TOLERANCE_UV:
        worst = int(np.argmax(error))
        raise cd.BenchError(f"{name}: plates at {plates[worst]:.3f} uV for a delta of {deltas_uv[worst]} uV")

    levels = tpf.trial_levels(time, signals, rows[:, 2])
    return levels, rows[:, 1] - rows[:, 0], cpu, float(elapsed.group(1)) if elapsed else None


def flips_of(results, vdd):
    """Flips of every trial over all conversions so far, a list per trial."""
    deltas = sorted(results)
    decided = tpf.decisions([results[delta] for delta in deltas], vdd)
    return [tpf.flips(deltas, decided[:, trial]) for trial in range(tpf.TRIALS)]


def missing(results, found, margin, step):
    """Deltas on the step's grid around the flips found that no conversion has had yet."""
    wanted = tpf.fine_deltas([(low, high) for flipped in found for low, high, _ in flipped], margin, step)
    return [delta for delta in wanted if delta not in results]


def main():
    root = os.getcwd()
    workdir = cd.environment("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    process = os.environ.get("SIGNOFF_PROCESS", "")
    vdd = float(cd.environment("SIGNOFF_VDD"))
    common_mode = float(os.environ.get("SIGNOFF_VCM", "0.9"))
    window_ns = WINDOW_NS.get(process, max(WINDOW_NS.values()))
    if vdd < NOMINAL_VDD:
        window_ns = max(WINDOW_NS.values())
    results = {}
    delays = {}
    runs = []

    def scan(name, deltas_uv):
        if len(results) + len(deltas_uv) > MAX_CONVERSIONS:
            raise cd.BenchError(f"{name} would take the scan past {MAX_CONVERSIONS} conversions")
        levels, delay, cpu, elapsed = run_scan(root, workdir, name, deltas_uv, window_ns, vdd, common_mode)
        for index, delta in enumerate(deltas_uv):
            results[delta] = levels[index]
            delays[delta] = delay[index]
        runs.append((name, len(deltas_uv), cpu, elapsed))

    # coarse pass, inside which every trial must flip
    scan("coarse", list(range(-COARSE_SPAN_UV, COARSE_SPAN_UV + 1, COARSE_STEP_UV)))
    for trial, flipped in enumerate(flips_of(results, vdd), start=1):
        if not flipped:
            raise cd.BenchError(f"trial {trial} does not flip between -{COARSE_SPAN_UV} and {COARSE_SPAN_UV} uV")

    # narrower steps inside the coarse brackets, so that the fine margins start close to each flip
    narrow = missing(results, flips_of(results, vdd), 0, NARROW_STEP_UV)
    if narrow:
        scan("narrow", narrow)

    # fine passes until every flip has the fine grid on both sides
    for number in range(1, MAX_FINE_PASSES + 2):
        fine = missing(results, flips_of(results, vdd), FINE_MARGIN_UV, FINE_STEP_UV)
        if not fine:
            break
        if number > MAX_FINE_PASSES:
            raise cd.BenchError(f"{len(fine)} fine deltas still missing after {MAX_FINE_PASSES} fine passes")
        scan(f"fine{number}", fine)

    deltas = sorted(results)
    found = flips_of(results, vdd)
    bad = tpf.bad_trials(deltas, [results[delta] for delta in deltas], vdd)
    slowest, slowest_delay = tpf.slowest(list(delays), list(delays.values()))

    print(f"trial polarity at {corner}: {len(deltas)} conversions, coarse step {COARSE_STEP_UV} uV over "
          f"+-{COARSE_SPAN_UV} uV, then {NARROW_STEP_UV} uV inside its flips, fine step {FINE_STEP_UV} uV "
          f"over +-{FINE_MARGIN_UV} uV around each flip")
    print(f"  window {window_ns:g} ns from track falling to the read, slowest coarse done "
          f"{slowest_delay * 1e9:.2f} ns (delta {slowest:+d} uV), max step {MAX_STEP_PS} ps")
    for name, count, cpu, elapsed in runs:
        seconds = f", ngspice elapsed {elapsed:.1f} s" if elapsed is not None else ""
        print(f"  run {name}: {count} conversions, ngspice CPU {cpu:.1f} s{seconds}")
    print(f"  ngspice CPU in all {sum(cpu for _, _, cpu, _ in runs):.1f} s")
    for trial, flipped in enumerate(found, start=1):
        text = ", ".join(f"{(low + high) / 2:+.1f} uV (decided at {low:+d} and {high:+d}, "
                         f"{'dn below, dp above' if rising else 'dp below, dn above'})"
                         for low, high, rising in flipped)
        print(f"  trial {trial} flips at {text}")
    for delta, trial, kind, dp, dn in bad:
        print(f"  bad: delta {delta:+d} uV, trial {trial}, {kind} (dp {dp:.3f} V, dn {dn:.3f} V)")
    print(f"bad_trials = {len(bad)}")


if __name__ == "__main__":
    try:
        main()
    except (cd.BenchError, rf.FigureError) as error:
        print(f"trial_polarity: {error}", file=sys.stderr)
        sys.exit(1)
