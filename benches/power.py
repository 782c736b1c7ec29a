#!/usr/bin/env python3
"""Power bench: the converter at 20 MS/s from vdd and both references, plus its output logic as kit cells."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts import converter_deck as cd  # noqa: E402
from scripts import power_figures as pf  # noqa: E402
from scripts import ramp_figures as rf  # noqa: E402

# mid-range levels and a near-full-scale one, so the arrays switch most of their units
LEVELS_V = [0.31, -0.52, 0.07, -0.75, 0.44]
FIRST_PERIOD = 1
PERIODS = 3
SAVED = ["v(clk)", "i(vdd)", "i(vrefp)", "i(vrefn)"]


def main():
    root = os.getcwd()
    workdir = cd.environment("SIGNOFF_DIR")
    vdd = float(cd.environment("SIGNOFF_VDD"))
    vrefp = float(cd.environment("SIGNOFF_VREFP"))
    vrefn = float(cd.environment("SIGNOFF_VREFN"))

    # the output logic's own gate-level transient, with the same clk and done edges, runs
    # alongside the converter's
    logic_run = subprocess.Popen([sys.executable, "scripts/logic_power.py", os.path.join(workdir, "logic")],
                                 stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    # analog part: whole periods after reset, the output logic running in d_cosim
    try:
        stop_ns = cd.sampling_edge_ns(FIRST_PERIOD + PERIODS) + 1.0
        deck = os.path.join(workdir, "power.sp")
        cd.write_deck(deck, root, "power of the converter", LEVELS_V, stop_ns, SAVED, "power.txt")
        cd.run_ngspice(deck, os.path.join(workdir, "power.log"), timeout_s=3000)
    except BaseException:
        logic_run.kill()
        raise
    time, signals = rf.read_wrdata(os.path.join(workdir, "power.txt"), ["clk", "vdd", "vrefp", "vrefn"])
    edges = rf.crossings(time, signals["clk"], vdd / 2)
    edges = edges[edges > cd.sampling_edge_ns(0) * 1e-9 - 2e-9]
    start, stop = edges[FIRST_PERIOD], edges[FIRST_PERIOD + PERIODS]
    analog = pf.supply_power(time, {"vdd": (vdd, signals["vdd"]), "vrefp": (vrefp, signals["vrefp"]),
                                    "vrefn": (vrefn, signals["vrefn"])}, start, stop)

    try:
        stdout, stderr = logic_run.communicate(timeout=3000)
    except subprocess.TimeoutExpired:
        logic_run.kill()
        raise
    if logic_run.returncode != 0:
        raise cd.BenchError(f"logic power failed: {stderr.strip()[-400:]}")
    match = re.search(r"^logic_power_mw = ([-+0-9.eE]+)$", stdout, re.M)
    if not match:
        raise cd.BenchError("logic power printed no logic_power_mw")
    logic = float(match.group(1))

    for name, value in analog.items():
        print(f"power from {name}: {value * 1e3:.4f} mW")
    print(f"analog_power_mw = {sum(analog.values()) * 1e3:.4f}")
    print(f"logic_power_mw = {logic:.4f}")
    print(f"power_mw = {sum(analog.values()) * 1e3 + logic:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (cd.BenchError, rf.FigureError, pf.FigureError, subprocess.TimeoutExpired) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
