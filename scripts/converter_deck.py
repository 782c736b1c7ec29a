"""Whole-converter ngspice deck: the IP with its output logic, driven the way a board would."""
import os
import subprocess

PERIOD_NS = 50.0
FIRST_FALL_NS = 5.0
# rst_n pulses low from 0.5 to 2 ns, so the synchroniser releases on the falling edge at 55 ns
# and the first sampling edge is the rising edge at 80 ns. The synchroniser can come out of
# the operating point with rst_sync_n already low (it does at tt), and the output logic in
# Verilator then never sees it fall. Its clk flops still take the reset branch on the rising
# edge at 30 ns, and its done flops keep Verilator's zeros, which equal their reset values.
RESET_FALL_NS = 0.5
RESET_RELEASE_NS = 2.0
SYNCHRONISER_SETUP_NS = 1.0


def first_sample_ns(release_ns):
    """First sampling edge after rst_n rises at release_ns: the synchroniser's first flop takes
    the next falling edge, its second flop the one after, and the rising edge after that samples."""
    falls = 0
    while FIRST_FALL_NS + falls * PERIOD_NS <= release_ns + SYNCHRONISER_SETUP_NS:
        falls += 1
    return FIRST_FALL_NS + (falls + 1) * PERIOD_NS + PERIOD_NS / 2


FIRST_SAMPLE_NS = first_sample_ns(RESET_RELEASE_NS)

LEVELS_ABOVE = ["cells/coarse_sequencer.spice", "cells/backend_sequencer.spice",
                "cells/ardent_core.spice", "cells/ardent_pipe.spice"]
COSIM_LIBRARY = "build/cosim/output_logic_cosim.so"


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def whole_number(name):
    """An environment value that must be a whole number; signoff hands a swept one over as 4.0."""
    text = environment(name)
    try:
        value = float(text)
    except ValueError as error:
        raise BenchError(f"{name}={text!r} is not a number") from error
    if not value.is_integer():
        raise BenchError(f"{name}={text!r} is not a whole number")
    return int(value)


def sampling_edge_ns(index, first_ns=FIRST_SAMPLE_NS):
    return first_ns + index * PERIOD_NS


def input_pwl(levels_v, common_mode, sign, first_ns=FIRST_SAMPLE_NS):
    """Each level is applied 2 ns after the sampling edge before its own, while the switch is off."""
    points = [(0.0, common_mode + sign * levels_v[0] / 2)]
    for index in range(1, len(levels_v)):
        change = sampling_edge_ns(index - 1, first_ns) + 2.0
        points.append((change, common_mode + sign * levels_v[index - 1] / 2))
        points.append((change + 1.0, common_mode + sign * levels_v[index] / 2))
    return " ".join(f"{t:.3f}n {v:.6f}" for t, v in points)


def write_deck(path, root, title, levels_v, stop_ns, saved, data_file, trim=512, test_mode=0,
               force_code=0, extra_control="", reset_release_ns=RESET_RELEASE_NS):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    common_mode = float(os.environ.get("SIGNOFF_VCM", "0.9"))
    includes = "\n".join(f".include {os.path.join(root, level)}" for level in LEVELS_ABOVE)
    cosim = os.path.join(root, COSIM_LIBRARY)
    if not os.path.isfile(cosim):
        raise BenchError(f"{cosim} is missing; run make first")
    trim_bits = " ".join(("vdd" if (trim >> bit) & 1 else "0") for bit in range(9, -1, -1))
    force_bits = " ".join(("vdd" if (force_code >> bit) & 1 else "0") for bit in range(5, -1, -1))
    mode = "vdd" if test_mode else "0"
    if not RESET_FALL_NS + 0.1 < reset_release_ns:
        raise BenchError(f"reset release at {reset_release_ns} ns comes before rst_n falls")
    first_ns = first_sample_ns(reset_release_ns)
    deck = f"""{title}
.include {header}
.include {netlist}
{includes}
.model ardent_output_logic d_cosim (simulation="{cosim}" delay=10p)
* ngspice lowers the truncation tolerance to 1 once an XSPICE device is present. At 3 the
* ramp gave the same codes as at 1 in 30 % less time, while at 7 the comparator and amplifier
* timing moved by 1 ns and single codes by 1 LSB.
.option xtrtol=3
* KLU took 28 % less time than the default Sparse solver on the same run, with the same codes.
.option klu

* supply, references and input through their source impedances
Vdd vdd 0 {{vdd}}
Vrefp refp_source 0 {{vrefp}}
Rrefp refp_source vrefp 10
Vrefn refn_source 0 {{vrefn}}
Rrefn refn_source vrefn 10
Vinp inp_source 0 PWL({input_pwl(levels_v, common_mode, +1, first_ns)})
Rinp inp_source vinp 100
Vinn inn_source 0 PWL({input_pwl(levels_v, common_mode, -1, first_ns)})
Rinn inn_source vinn 100

* 20 MHz clock with 100 ps edges, reset released at {reset_release_ns:g} ns
Vclk clk_source 0 PULSE({vdd} 0 {FIRST_FALL_NS}n 100p 100p {PERIOD_NS / 2 - 0.1}n {PERIOD_NS}n)
Rclk clk_source clk 50
Vrst rst_source 0 PWL(0 {vdd} {RESET_FALL_NS}n {vdd} {RESET_FALL_NS + 0.1}n 0 {reset_release_ns}n 0 {reset_release_ns + 0.1}n {vdd})
Rrst rst_source rst_n 50

Xdut vinp vinn vrefp vrefn clk rst_n {mode} {force_bits} {trim_bits}
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
+ raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 vdd 0 ardent_pipe

.control
set num_threads=1
save {' '.join(saved)}
tran 0.1n {stop_ns}n
{extra_control}
wrdata {data_file} {' '.join(saved)}
rusage all
.endc
.end
"""
    with open(path, "w") as out:
        out.write(deck)


# Front-end settings that only shorten the reading of the kit's models. ngspice reads them from
# the run folder before the deck, where the deck's own control block would come too late.
SPICEINIT = "set ng_nomodcheck\nset skywaterpdk\n"


def run_ngspice(deck, log, timeout_s):
    with open(os.path.join(os.path.dirname(deck) or ".", ".spiceinit"), "w") as out:
        out.write(SPICEINIT)
    try:
        result = subprocess.run(["ngspice", "-b", deck], stdout=open(log, "w"), stderr=subprocess.STDOUT,
                                timeout=timeout_s, cwd=os.path.dirname(deck) or ".")
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"ngspice ran past {timeout_s} s on {deck}") from error
    text = open(log, errors="replace").read()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {log}")
    for marker in ("Error:", "error:", "singular matrix", "Timestep too small", "aborted"):
        if marker in text:
            raise BenchError(f"ngspice reported '{marker.strip()}'; see {log}")
    return text
