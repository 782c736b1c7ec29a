#!/usr/bin/env python3
"""Supply power of the synthesised output logic at 20 MS/s, printed as logic_power_mw."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 50e-9
SETTLE = 15e-9
WINDOW = 2 * PERIOD
# The divider is ready after the second rising edge (75 ns), and the first even sample, done at
# 55 ns, is read at 125 ns, so the window after it ends at 240 ns.
FIRST_DONE = 55e-9
FIRST_DATA = 95e-9
STOP = 0.25e-6

PORTS_IN = (
    ["clk", "rst_sync_n", "done"]
    + ["data"] * 13
    + ["test_mode"]
    + ["trim9"] + ["0"] * 9
)
PORTS_OUT = (
    [f"code{i}" for i in range(9, -1, -1)]
    + ["valid"]
    + [f"raw{i}" for i in range(11, -1, -1)]
)


class PowerError(Exception):
    pass


def corner_from(args, environ):
    values = {}
    for key, option in (("process", args.process), ("vdd", args.vdd), ("temp", args.temp)):
        value = option if option is not None else environ.get(f"SIGNOFF_{key.upper()}")
        if value in (None, ""):
            raise PowerError(f"no {key}: give --{key} or set SIGNOFF_{key.upper()}")
        values[key] = value

    try:
        vdd = float(values["vdd"])
        temp = float(values["temp"])
    except ValueError as error:
        raise PowerError(f"bad corner value: {error}") from None
    if not 1.0 < vdd < 2.5:
        raise PowerError(f"vdd {vdd} V is outside the 1.8 V range")
    return values["process"], vdd, temp


def model_lines(process, environ):
    header = environ.get("SIGNOFF_HEADER")
    if header:
        if not Path(header).is_file():
            raise PowerError(f"SIGNOFF_HEADER {header} does not exist")
        return [f".include {header}"]
    pdk = environ.get("PDK_ROOT", "/opt/pdk")
    return [f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}"]


def write_deck(run_dir, netlist, process, vdd, temp, environ):
    pdk = environ.get("PDK_ROOT", "/opt/pdk")
    cells = f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    half = vdd / 2
    ports = " ".join(PORTS_IN + PORTS_OUT + ["vpwr", "0"])

    lines = [
        "* output_logic supply power at 20 MS/s",
        *model_lines(process, environ),
        f".temp {temp:g}",
        "* KLU: about 10 minutes for this netlist at tt, where Sparse took 33 on a longer run",
        ".option klu",
        f".include {cells}",
        f".include {netlist}",
        "",
        "* Supply and static inputs",
        f"vdd vpwr 0 dc {vdd:g}",
        f"vtest test_mode 0 dc {vdd:g}",
        f"vtrim trim9 0 dc {vdd:g}",
        "",
        "* Clock, reset and samples",
        "* Even samples carry r = 0, b = 0 (code 0, raw 0) and odd samples",
        "* r = 111111, b = 63 (code 1023, raw 4095), so every output bit toggles",
        "* on every read. Parity and all twelve data bits share one waveform.",
        f"vclk clk 0 pulse(0 {vdd:g} 25n 100p 100p 24.9n 50n)",
        f"vrst rst_sync_n 0 pwl(0 0 10n 0 10.1n {vdd:g})",
        f"vdata data 0 pulse(0 {vdd:g} {FIRST_DATA * 1e9:g}n 100p 100p 49.9n 100n)",
        f"vdone done 0 pulse(0 {vdd:g} {FIRST_DONE * 1e9:g}n 100p 100p 4.9n 50n)",
        "",
        "xlogic " + ports + " output_logic",
        "",
        "* Output wire estimate",
        *[f"cw{name} {name} 0 5f" for name in PORTS_OUT],
        "",
        ".control",
        "set num_threads=1",
        "save vdd#branch valid code0",
        f"tran 0.5n {STOP:g}",
        "let t_valid = -1",
        f"meas tran t_valid when v(valid)={half:g} rise=1",
        "if t_valid lt 0",
        "  echo logic_power_error no valid",
        "  quit 1",
        "end",
        f"let t_start = t_valid + {SETTLE:g}",
        f"let t_stop = t_start + {WINDOW:g}",
        "let i_avg = 0",
        "let valid_min = -1",
        "let code_max = -1",
        "let code_min = -1",
        "meas tran i_avg avg i(vdd) from=$&t_start to=$&t_stop",
        "meas tran valid_min min v(valid) from=$&t_start to=$&t_stop",
        "meas tran code_max max v(code0) from=$&t_start to=$&t_stop",
        "meas tran code_min min v(code0) from=$&t_start to=$&t_stop",
        "echo logic_t_start = $&t_start",
        "echo logic_t_stop = $&t_stop",
        "echo logic_i_avg = $&i_avg",
        "echo logic_valid_min = $&valid_min",
        "echo logic_code_max = $&code_max",
        "echo logic_code_min = $&code_min",
        "quit 0",
        ".endc",
        ".end",
        "",
    ]
    # The kit's own ngspice settings roughly halve the load time of the
    # thousands of cell transistors, so they go into the run folder.
    # skywaterpdk took another minute off with the same figure.
    kit_init = Path(pdk) / "sky130A/libs.tech/combined/spinit"
    settings = kit_init.read_text() if kit_init.is_file() else ""
    (Path(run_dir) / ".spiceinit").write_text(settings + "set skywaterpdk\n")

    deck = Path(run_dir) / "logic_power.sp"
    deck.write_text("\n".join(lines))
    return deck


def parse_log(text):
    values = {}
    for key in ("t_start", "t_stop", "i_avg", "valid_min", "code_max", "code_min"):
        found = re.findall(rf"^logic_{key} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise PowerError(f"logic_{key} found {len(found)} times in the log")
        try:
            values[key] = float(found[0])
        except ValueError:
            raise PowerError(f"logic_{key} is not a number: {found[0]}") from None
    return values


def power_mw(values, vdd):
    window = values["t_stop"] - values["t_start"]
    if abs(window - WINDOW) > 1e-12:
        raise PowerError(f"window is {window:g} s, not two clock periods")
    if values["t_stop"] > STOP:
        raise PowerError(f"window ends at {values['t_stop']:g} s, after the transient stops at {STOP:g} s")

    # The supply source sees the logic current flowing out of it, so i_avg is negative
    if values["i_avg"] >= 0:
        raise PowerError(f"supply current {values['i_avg']:g} A has the wrong sign")

    if values["valid_min"] < vdd / 2:
        raise PowerError("valid dropped inside the window")
    if values["code_max"] < 0.9 * vdd or values["code_min"] > 0.1 * vdd:
        raise PowerError("code did not toggle inside the window")

    return -values["i_avg"] * vdd * 1e3


def main(argv=None, environ=None):
    environ = dict(os.environ if environ is None else environ)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", type=Path, help="folder for the deck and the log")
    parser.add_argument("--process", help="tt, ss or ff (else SIGNOFF_PROCESS)")
    parser.add_argument("--vdd", help="supply in V (else SIGNOFF_VDD)")
    parser.add_argument("--temp", help="temperature in C (else SIGNOFF_TEMP)")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/logic/output_logic.spice")
    args = parser.parse_args(argv)

    try:
        process, vdd, temp = corner_from(args, environ)
        if not args.netlist.is_file():
            raise PowerError(f"{args.netlist} is missing, run scripts/synth_logic.sh")
        args.run_dir.mkdir(parents=True, exist_ok=True)
        deck = write_deck(args.run_dir, args.netlist.resolve(), process, vdd, temp, environ)

        log = args.run_dir / "logic_power.log"
        with log.open("w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=args.run_dir,
                                    stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise PowerError(f"ngspice exited with {result.returncode}, see {log}")

        power = power_mw(parse_log(log.read_text()), vdd)
    except PowerError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1

    print(f"logic_power_mw = {power:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
