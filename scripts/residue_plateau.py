#!/usr/bin/env python3
"""Residue gain against time with done held low, at the process corners."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = "/opt/pdk/sky130A/libs.tech/combined"
HANDOVER = 1.5e-9
INPUT = 0.02
REPORT_NS = [1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 14, 16, 18, 20, 25, 30]

CORNERS = {
    "tt": {"fet": "tt", "rescap": "res_typical__cap_typical", "res": "nom", "cap": "nom", "vdd": 1.8, "temp": 25},
    "ss": {"fet": "ss", "rescap": "res_high__cap_high", "res": "high", "cap": "high", "vdd": 1.71, "temp": 0},
    "ff": {"fet": "ff", "rescap": "res_low__cap_low", "res": "low", "cap": "low", "vdd": 1.89, "temp": 85},
}

# devices whose gates set the done latch
TRIPS = ("XMxt", "XMxo")


class PlateauError(Exception):
    pass


def header(corner, vdd, temp):
    setting = CORNERS[corner]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for part in (f"parameters_fet_{setting['fet']}", f"parameters_res_{setting['res']}",
                 f"parameters_cap_{setting['cap']}", "models_global", "models_fet", "models_bjt",
                 "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {KIT}/continuous/{part}.spice")
    lines.append(f".include {KIT}/corners/{setting['fet']}.spice")
    lines.append(f".include {KIT}/corners/{setting['fet']}/specialized_cells.spice")
    lines.append(f".include {KIT}/rescap/{setting['rescap']}.spice")
    lines.append(f".include {KIT}/rescap/{setting['rescap']}__lin.spice")
    lines += [f".temp {temp}", f".param vdd={vdd}", ".param vrefp=1.35", ".param vrefn=0.45", ".param vcm=0.9"]
    return "\n".join(lines) + "\n"


def cut_trips(text):
    """The core with the gates of its done trips tied to vss."""
    out, cut = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in TRIPS:
            fields[2] = "vss"
            line = " ".join(fields)
            cut += 1
        out.append(line)
    if cut != len(TRIPS):
        raise PlateauError(f"found {cut} of the {len(TRIPS)} done trips in the core")
    return "\n".join(out) + "\n"


def deck(corner, vdd, temp, core_path, stop, probes=""):
    cells = "".join(f".include {os.path.join(ROOT, 'cells', name)}.spice\n" for name in ("coarse_cdac", "backend_cdac"))
    return f"""residue gain against time, done held low
{header(corner, vdd, temp)}{cells}.include {core_path}
.param vd=0
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vrefp refp 0 {{vrefp}}
Rrefp refp vrefp 10
Vrefn refn 0 {{vrefn}}
Rrefn refn vrefn 10
Vcm cm 0 {{vcm}}
Rcm cm vcm 10
Vlow low 0 0
Xcoarsep cinp vrefp vrefn low low low low low low low low low low low low vdd vss coarse_cdac
Xcoarsen cinn vrefp vrefn low low low low low low low low low low low low vdd vss coarse_cdac
Vinp inp 0 {{vcm+vd/2}}
Vinn inn 0 {{vcm-vd/2}}
Vtrack track 0 pwl(0 1 1n 1 1.05n 0)
Strackp inp cinp track 0 bench_switch
Strackn inn cinn track 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.05 ron=50 roff=1e13
Vamp amp 0 pwl(0 0 1.5n 0 1.6n {{vdd}})
Vbclk bclk 0 0
Xcore cinp cinn btp btn amp done bclk boutp boutn vcm vdd vss residue_core
Cloadp boutp 0 8f
Cloadn boutn 0 8f
Xbackp btp vrefp vrefn low low low low low low low low low low vdd vss backend_cdac
Xbackn btn vrefp vrefn low low low low low low low low low low vdd vss backend_cdac
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
let index = 0
foreach input {INPUT} -{INPUT}
  alterparam vd = $input
  reset
  tran 20p {stop}
  let vin = v(cinp) - v(cinn)
  let vout = v(btp) - v(btn)
  let vcmout = (v(btp) + v(btn)) / 2
  wrdata plateau_{{$&index}}.txt vin vout vcmout {probes}
  let index = index + 1
end
.endc
.end
"""


def read_columns(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(field) for field in line.split()] for line in handle if line.strip()]
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise PlateauError(f"{path}: no waveform")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def interpolate(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            weight = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + weight * (values[index] - values[index - 1])
    raise PlateauError(f"time {when:.3e} s is beyond the run")


def gain_curve(positive, negative, times_ns):
    """Gain at each time after handover, from a positive and a negative input run."""
    span = interpolate(positive["time"], positive["vin"], HANDOVER) - interpolate(
        negative["time"], negative["vin"], HANDOVER)
    if abs(span) < 1e-3:
        raise PlateauError("the two inputs are equal")
    curve = []
    for delay in times_ns:
        when = HANDOVER + delay * 1e-9
        swing = interpolate(positive["time"], positive["vout"], when) - interpolate(
            negative["time"], negative["vout"], when)
        common = 0.5 * (interpolate(positive["time"], positive["vcmout"], when)
                        + interpolate(negative["time"], negative["vcmout"], when))
        curve.append((delay, swing / span, common))
    return curve


def flatness(positive, negative, start_ns, stop_ns, step_ns=0.25):
    """Half the spread of the gain over a window, as a share of its middle."""
    count = int(round((stop_ns - start_ns) / step_ns))
    times = [start_ns + index * step_ns for index in range(count + 1)]
    gains = [gain for _, gain, _ in gain_curve(positive, negative, times)]
    if not gains:
        raise PlateauError(f"no point between {start_ns} and {stop_ns} ns")
    middle = 0.5 * (max(gains) + min(gains))
    return 100 * 0.5 * (max(gains) - min(gains)) / middle


def simulate(corner, vdd, temp, core_path, folder, stop, probes=""):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "plateau.sp")
    with open(path, "w") as handle:
        handle.write(deck(corner, vdd, temp, core_path, stop, probes))
    with open(os.path.join(folder, "plateau.log"), "w") as log:
        run = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise PlateauError(f"ngspice failed at {corner}, see {folder}/plateau.log")
    positive = read_columns(os.path.join(folder, "plateau_0.txt"))
    negative = read_columns(os.path.join(folder, "plateau_1.txt"))
    return positive, negative


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--cell", default=os.path.join(ROOT, "cells", "residue_core.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "plateau"))
    parser.add_argument("--stop", type=float, default=32e-9)
    parser.add_argument("--window", default="", help="start,stop in ns after handover, per corner as tt:8:12,...")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--keep-done", action="store_true", help="leave the done trips in, to see the gain freeze")
    parser.add_argument("--probe", default="", help="more vectors to write, for a look at the waveforms")
    args = parser.parse_args(argv[1:])

    args.out = os.path.abspath(args.out)
    os.makedirs(args.out, exist_ok=True)
    with open(args.cell) as handle:
        core = handle.read() if args.keep_done else cut_trips(handle.read())
    core_path = os.path.join(args.out, "residue_core_no_done.spice")
    with open(core_path, "w") as handle:
        handle.write(core)

    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    for name in corners:
        if name not in CORNERS:
            raise PlateauError(f"unknown corner {name}")
    windows = {}
    for item in filter(None, args.window.split(",")):
        name, start, stop = item.split(":")
        windows[name] = (float(start), float(stop))

    def work(name):
        setting = CORNERS[name]
        return simulate(name, setting["vdd"], setting["temp"], core_path, os.path.join(args.out, name), args.stop,
                        args.probe)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(corners, pool.map(work, corners)))

    times = [delay for delay in REPORT_NS if delay * 1e-9 + HANDOVER < args.stop]
    curves = {name: gain_curve(*results[name], times) for name in corners}
    print("| ns after handover | " + " | ".join(f"{name} gain | {name} output CM (V)" for name in corners) + " |")
    print("|---" * (1 + 2 * len(corners)) + "|")
    for row, delay in enumerate(times):
        cells = []
        for name in corners:
            _, gain, common = curves[name][row]
            cells += [f"{gain:.3f}", f"{common:.3f}"]
        print(f"| {delay:g} | " + " | ".join(cells) + " |")
    for name, (start, stop) in windows.items():
        print(f"plateau_flatness_pct_{name} = {flatness(*results[name], start, stop):.3f} over {start:g} to {stop:g} ns")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (PlateauError, OSError, ValueError) as error:
        print(f"residue_plateau: {error}", file=sys.stderr)
        sys.exit(1)
