#!/usr/bin/env python3
"""Residue gain at each process corner over supply and temperature, against 1.80 V and 25 C."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import residue_plateau as plateau  # noqa: E402

SETTLE_AFTER_DONE = 0.5e-9
REFERENCE = (1.8, 25)
CONDITIONS = [(1.71, 25), (1.89, 25), (1.8, 0), (1.8, 85), (1.71, 0), (1.71, 85), (1.89, 0), (1.89, 85)]


def done_time(wave):
    level = 0.5 * max(wave["v(done)"])
    for index in range(1, len(wave["time"])):
        if wave["time"][index] > plateau.HANDOVER and wave["v(done)"][index - 1] < level <= wave["v(done)"][index]:
            return wave["time"][index]
    raise plateau.PlateauError("done never rises")


def gain_at_done(positive, negative):
    """Two-point gain, each output read 0.5 ns after its own done."""
    span = plateau.interpolate(positive["time"], positive["vin"], plateau.HANDOVER) - plateau.interpolate(
        negative["time"], negative["vin"], plateau.HANDOVER)
    if abs(span) < 1e-3:
        raise plateau.PlateauError("the two inputs are equal")
    outputs = []
    for wave in (positive, negative):
        outputs.append(plateau.interpolate(wave["time"], wave["vout"], done_time(wave) + SETTLE_AFTER_DONE))
    return (outputs[0] - outputs[1]) / span


def drift_pct(gains):
    """Largest departure from the reference gain, in percent."""
    reference = gains[REFERENCE]
    if reference == 0:
        raise plateau.PlateauError("the reference gain is zero")
    return max(100 * abs(gain - reference) / abs(reference) for gain in gains.values())


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--processes", default="tt,ss,ff")
    parser.add_argument("--cell", default=os.path.join(plateau.ROOT, "cells", "residue_core.spice"))
    parser.add_argument("--out", default=os.path.join(plateau.ROOT, "build", "drift"))
    parser.add_argument("--stop", type=float, default=40e-9)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv[1:])

    out = os.path.abspath(args.out)
    processes = [name.strip() for name in args.processes.split(",") if name.strip()]
    for name in processes:
        if name not in plateau.CORNERS:
            raise plateau.PlateauError(f"unknown process corner {name}")
    cell = os.path.abspath(args.cell)
    runs = [(name, vdd, temp) for name in processes for vdd, temp in [REFERENCE] + CONDITIONS]

    def work(run):
        name, vdd, temp = run
        folder = os.path.join(out, f"{name}_{vdd:g}V_{temp:g}C")
        return gain_at_done(*plateau.simulate(name, vdd, temp, cell, folder, args.stop, "v(done)"))

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        gains = dict(zip(runs, pool.map(work, runs)))

    print("| process | " + " | ".join(f"{vdd:g} V {temp:g} C" for vdd, temp in [REFERENCE] + CONDITIONS)
          + " | drift (%) |")
    print("|---" * (len(CONDITIONS) + 3) + "|")
    worst = 0.0
    for name in processes:
        table = {(vdd, temp): gains[(name, vdd, temp)] for vdd, temp in [REFERENCE] + CONDITIONS}
        drift = drift_pct(table)
        worst = max(worst, drift)
        print(f"| {name} | " + " | ".join(f"{table[key]:.3f}" for key in [REFERENCE] + CONDITIONS)
              + f" | {drift:.2f} |")
    print(f"drift_pct = {worst:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (plateau.PlateauError, OSError, ValueError) as error:
        print(f"residue_drift: {error}", file=sys.stderr)
        sys.exit(1)
