#!/usr/bin/env python3
"""Amplifier idle in clock_gen when the handover request waits only on the idle timer."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from residue_plateau import CORNERS, header  # noqa: E402

MEASURES = ("amp_fall", "busy_fall", "sa_rise", "amp_rise")


def deck(corner, cell):
    vdd = CORNERS[corner]["vdd"]
    return f"""clock_gen amplifier idle with a late backend done
{header(corner, vdd, CORNERS[corner]["temp"])}.include {cell}
Vdd vdd 0 {vdd}
Vss vss 0 0

* three clock cycles release the synchroniser, then clk stays low so track follows fdone
Vclk clk 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
Vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
Vcdone cdone 0 pwl(0 0 60n 0 60.1n {vdd})
Vfdone fdone 0 pwl(0 0 70n 0 70.1n {vdd})

* backend done as soon as amp is up after 75 ns and gone as soon as amp falls, so that
* only the idle timer holds the next request
Vgo go 0 pwl(0 0 75n 0 75.1n {vdd})
Bbdone bdone 0 V = {vdd} * u(v(go) - {vdd / 2}) * u(v(amp) - {vdd / 2})

Xdut clk rst_n cdone fdone bdone track rst rst_sync_n par amp vdd vss clock_gen

.control
set num_threads=1
tran 10p 130n
meas tran amp_fall when v(amp)={vdd / 2} fall=1
meas tran busy_fall when v(xdut.busy)={vdd / 2} fall=1 from=amp_fall
meas tran sa_rise when v(xdut.sa)={vdd / 2} rise=1 from=amp_fall
meas tran amp_rise when v(amp)={vdd / 2} rise=1 from=amp_fall
.endc
.end
"""


def run(corner, cell, folder):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"idle_{corner}.sp")
    with open(path, "w") as out:
        out.write(deck(corner, cell))
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write("set ng_nomodcheck\nset skywaterpdk\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(path[:-3] + ".log", "w") as out:
        out.write(result.stdout)
    if result.returncode != 0:
        return {name: None for name in MEASURES}
    return read_measures(result.stdout)


def read_measures(log):
    """Each measure's value in seconds, or None where ngspice printed none."""
    found = {}
    for name in MEASURES:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        found[name] = float(match.group(1)) if match else None
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default=os.path.join(ROOT, "cells", "clock_gen.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "clock_gen_idle"))
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    args = parser.parse_args()

    missing = False
    for corner in args.corners:
        found = run(corner, os.path.abspath(args.cell), os.path.abspath(args.out))
        fall = found["amp_fall"]
        spans = {name: (found[name] - fall) * 1e9 if found[name] is not None and fall is not None else float("nan")
                 for name in MEASURES[1:]}
        missing |= any(value is None for value in found.values())
        print(f"{corner}  amp falling to busy low {spans['busy_fall']:5.2f} ns  "
              f"to request {spans['sa_rise']:5.2f} ns  to amp rising {spans['amp_rise']:5.2f} ns")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
