#!/usr/bin/env python3
"""Noise bench: input-referred noise of the converter, an estimate from kT/C terms and .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the
sampled and integrating parts are estimated: kT/C on capacitances from .ac, and .noise
spectra of the amplifier and the backend comparator at operating points taken from a
transient, seen through each one's integration window."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts import converter_deck as cd  # noqa: E402
from scripts import noise_figures as nf  # noqa: E402
from scripts import ramp_figures as rf  # noqa: E402

NOMINAL_GAIN = 8.0
HANDOVER_NS = 1.5
AC_FREQUENCY = 1e6

SUPPLIES = """Vdd vdd 0 {vdd}
Vrefp refp_source 0 {vrefp}
Rrefp refp_source vrefp 10
Vrefn refn_source 0 {vrefn}
Rrefn refn_source vrefn 10
Vcm cm_source 0 {vcm}
Rcm cm_source vcm 10
"""
ARRAYS = """Xcoarsep cinp vrefp vrefn 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 coarse_cdac
Xcoarsen cinn vrefp vrefn 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 coarse_cdac
Xbackp btp vrefp vrefn 0 0 0 0 0 0 0 0 0 0 vdd 0 backend_cdac
Xbackn btn vrefp vrefn 0 0 0 0 0 0 0 0 0 0 vdd 0 backend_cdac
"""


def header_lines():
    return f".include {cd.environment('SIGNOFF_HEADER')}\n.include {cd.environment('SIGNOFF_NETLIST')}\n"


def run(workdir, name, body, control):
    deck = os.path.join(workdir, f"{name}.sp")
    with open(deck, "w") as out:
        out.write(f"noise bench, {name}\n{header_lines()}{SUPPLIES}{body}\n.control\nset num_threads=1\n"
                  f"{control}\n.endc\n.end\n")
    cd.run_ngspice(deck, os.path.join(workdir, f"{name}.log"), timeout_s=1200)


def read_values(path, names):
    try:
        values = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        raise nf.FigureError(f"cannot read {path}: {error}") from error
    if values.shape != (len(names),):
        raise nf.FigureError(f"{path}: expected {len(names)} values")
    return dict(zip(names, values))


def capacitances(workdir):
    """Top-plate capacitance of the coarse array with all it carries, and of the held backend plate."""
    def body(amp, node):
        return ARRAYS + f"""Xswp cinp_in cinp 0 vdd 0 bootstrap_switch
Rinp cm_source cinp_in 100
Xswn cinn_in cinn 0 vdd 0 bootstrap_switch
Rinn cm_source cinn_in 100
Xcmp cinp cinn 0 outp outn vdd 0 coarse_comparator
Vamp amp 0 {amp}
Xcore cinp cinn btp btn amp done 0 boutp boutn vcm vdd 0 residue_core
* 1 Gohm bias paths, far above the 300 kohm of 0.5 pF at 1 MHz
Rbias1 cinp cm_source 1g
Rbias2 cinn cm_source 1g
Rbias3 btp cm_source 1g
Rbias4 btn cm_source 1g
Iprobe 0 {node} dc 0 ac 1
"""

    def control(node, name):
        # the operating point first: the AC analysis alone can settle the off switch elsewhere
        return f"""op
ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}
let impedance = mag(v({node}))
echo $&impedance > {name}.txt"""

    # the coarse plate idle, the backend plate held after done with its reset switch open
    run(workdir, "capacitance_coarse", body(0, "cinp"), control("cinp", "capacitance_coarse"))
    run(workdir, "capacitance_backend", body("{vdd}", "btp"), control("btp", "capacitance_backend"))
    coarse = nf.capacitance_from_ac(AC_FREQUENCY, read_values(os.path.join(workdir, "capacitance_coarse.txt"),
                                                              ["z"])["z"])
    backend = nf.capacitance_from_ac(AC_FREQUENCY, read_values(os.path.join(workdir, "capacitance_backend.txt"),
                                                               ["z"])["z"])
    if not 0.3e-12 < coarse < 2e-12 or not 0.1e-12 < backend < 1e-12:
        raise nf.FigureError(f"plate capacitances {coarse:.3e} and {backend:.3e} F are not plausible")
    return coarse, backend


def operating_points(workdir, vdd):
    """Amplifier window and mid-window bias, comparator window, from one zero-input handover."""
    body = ARRAYS + f"""Vin in_source 0 {{vcm}}
Sp in_source cinp track 0 bench_switch
Sn in_source cinn track 0 bench_switch
Vtrack track 0 pwl(0 1 1n 1 1.05n 0)
.model bench_switch sw vt=0.5 vh=0.05 ron=50 roff=1e13
Vamp amp 0 pwl(0 0 {HANDOVER_NS}n 0 {HANDOVER_NS + 0.1}n {{vdd}})
Vbclk bclk 0 pwl(0 0 14n 0 14.1n {{vdd}})
Xcore cinp cinn btp btn amp done bclk boutp boutn vcm vdd 0 residue_core
"""
    half = vdd / 2
    control = f"""tran 10p 17n
meas tran t_done when v(done)={half} rise=1
let t_mid = ({HANDOVER_NS}e-9 + t_done) / 2
meas tran sna find v(xcore.sna) at=t_mid
meas tran snb find v(xcore.snb) at=t_mid
meas tran spa find v(xcore.spa) at=t_mid
meas tran spb find v(xcore.spb) at=t_mid
meas tran oa find v(btn) at=t_mid
meas tran ob find v(btp) at=t_mid
meas tran inp find v(cinp) at=t_mid
meas tran inn find v(cinn) at=t_mid
meas tran held_p find v(btp) at=13.9n
meas tran held_n find v(btn) at=13.9n
meas tran t_pn when v(xcore.pn)={vdd - 0.45} fall=1
meas tran t_pp when v(xcore.pp)={vdd - 0.45} fall=1
echo $&t_done $&sna $&snb $&spa $&spb $&oa $&ob $&inp $&inn $&held_p $&held_n $&t_pn $&t_pp > bias.txt"""
    run(workdir, "bias", body, control)
    names = "t_done sna snb spa spb oa ob inp inn held_p held_n t_pn t_pp".split()
    values = read_values(os.path.join(workdir, "bias.txt"), names)
    if not HANDOVER_NS * 1e-9 < values["t_done"] < 13e-9:
        raise nf.FigureError(f"amplifier done at {values['t_done']:.3e} s is outside the run")
    return values


def spectrum(workdir, name):
    data = np.loadtxt(os.path.join(workdir, f"{name}_spectrum.txt"), ndmin=2)
    if data.shape[1] != 2:
        raise nf.FigureError(f"{name}: unexpected spectrum format")
    return data[:, 0], data[:, 1] ** 2


def amplifier_noise(workdir, bias):
    """.noise of the amplifier with its sources and outputs held at mid-window values.

    Holding the source nodes removes the degeneration, so this is the inverters' own noise
    seen through the whole window, which overstates the degenerated amplifier's."""
    body = f"""Vsig inp_node 0 dc {bias['inp']:.6f} ac 1
Binv inn_node 0 V = {bias['inp'] + bias['inn']:.6f} - v(inp_node)
Vamp amp 0 {{vdd}}
Xcore inp_node inn_node btp btn amp done_held 0 boutp boutn vcm vdd 0 residue_core
Vdone done_held 0 0
Vsna xcore.sna 0 {bias['sna']:.6f}
Vsnb xcore.snb 0 {bias['snb']:.6f}
Vspa xcore.spa 0 {bias['spa']:.6f}
Vspb xcore.spb 0 {bias['spb']:.6f}
Vbp btp 0 {bias['ob']:.6f}
Vbn btn 0 {bias['oa']:.6f}
Hp sense_p 0 Vbp 1
Hn sense 0 Vbn 1
Ediff out 0 sense_p sense 1
"""
    control = f"""op
noise v(out) vsig dec 20 1k 2t
setplot noise1
wrdata amplifier_spectrum.txt inoise_spectrum"""
    run(workdir, "amplifier", body, control)
    return spectrum(workdir, "amplifier")


def comparator_noise(workdir, bias, vdd):
    """.noise of the backend comparator's input pair at the start of its decision."""
    body = f"""Vsig btp_node 0 dc {bias['held_p']:.6f} ac 1
Binv btn_node 0 V = {bias['held_p'] + bias['held_n']:.6f} - v(btp_node)
Vamp amp 0 {{vdd}}
Xcore vcm vcm btp_node btn_node amp done vdd boutp boutn vcm vdd 0 residue_core
Vpn xcore.pn 0 {vdd - 0.2:.4f}
Vpp xcore.pp 0 {vdd - 0.2:.4f}
Vln xcore.ln 0 {{vdd}}
Vlp xcore.lp 0 {{vdd}}
Hp sense_p 0 Vpn 1
Hn sense 0 Vpp 1
Ediff out 0 sense_p sense 1
"""
    control = """op
noise v(out) vsig dec 20 1k 2t
setplot noise1
wrdata comparator_spectrum.txt inoise_spectrum"""
    run(workdir, "comparator", body, control)
    return spectrum(workdir, "comparator")


def main():
    workdir = cd.environment("SIGNOFF_DIR")
    vdd = float(cd.environment("SIGNOFF_VDD"))
    celsius = float(cd.environment("SIGNOFF_TEMP"))

    coarse_cap, backend_cap = capacitances(workdir)
    bias = operating_points(workdir, vdd)
    amplifier_window = bias["t_done"] - HANDOVER_NS * 1e-9
    comparator_window = min(bias["t_pn"], bias["t_pp"]) - 14.05e-9
    if comparator_window <= 0:
        raise nf.FigureError("the comparator decided before its clock")

    variances = {
        "sampling": nf.ktc_differential(coarse_cap, celsius),
        "amplifier": nf.windowed_variance(*amplifier_noise(workdir, bias), amplifier_window),
        "comparator": nf.windowed_variance(*comparator_noise(workdir, bias, vdd), comparator_window)
        / NOMINAL_GAIN ** 2,
        "backend_reset": nf.ktc_differential(backend_cap, celsius) / NOMINAL_GAIN ** 2,
    }
    print(f"noise estimate at {celsius:g} C: coarse plate {coarse_cap * 1e15:.1f} fF, backend plate "
          f"{backend_cap * 1e15:.1f} fF, amplifier window {amplifier_window * 1e9:.2f} ns, comparator window "
          f"{comparator_window * 1e12:.0f} ps")
    for name, variance in variances.items():
        print(f"{name}_noise_uv = {np.sqrt(variance) * 1e6:.1f}")
    print(f"input_noise_uv = {nf.total_rms(variances) * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (cd.BenchError, nf.FigureError, rf.FigureError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
