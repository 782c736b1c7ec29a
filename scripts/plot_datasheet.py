#!/usr/bin/env python3
"""Datasheet plots from a finished sign-off run: ramp code error, residue transfer and the model's spectrum.

Reads build/signoff/ardent_pipe/spec/ and writes PNG files under doc/img/."""
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts import residue_figures as residue  # noqa: E402

LSB_MV = 1600 / 1024
ROW = re.compile(r"^\s*(-?[0-9.]+) mV\s+R\s+(\d+)\s+B\s+(\d+)\s+code\s+(\d+)\s+valid\s+(\d)")


def ramp_rows(folder):
    rows = []
    for path in sorted(glob.glob(os.path.join(folder, "command.log"))):
        for line in open(path):
            match = ROW.match(line)
            if match:
                rows.append((float(match.group(1)), int(match.group(4)), int(match.group(5))))
    return rows


def plot_ramp(spec, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for corner, style in (("tt", "o"), ("ss", "s"), ("ff", "^")):
        rows = []
        # parts 1 to 8 make the ramp; part 9 sits on the coarse thresholds
        for part in range(1, 9):
            for folder in sorted(glob.glob(os.path.join(spec, "ramp", f"{corner}_part_{part}"))):
                rows += ramp_rows(folder)
        if not rows:
            continue
        level, code, valid = (np.array(column) for column in zip(*rows))
        error = code - (512 + level / LSB_MV)
        axis.plot(level[valid == 1], error[valid == 1], style, markersize=3, label=corner)
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("code - ideal (LSB)")
    axis.set_title("64-step ramp, nominal trim, schematic")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def plot_residue(spec, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for corner in ("tt", "ss", "ff"):
        paths = sorted(glob.glob(os.path.join(spec, "residue", corner, "residue_sweep_*.txt")))
        if not paths:
            continue
        points = []
        for path in paths:
            wave = residue.read_waveform(path)
            amp_time, _, sample_time = residue.handover(wave, path)
            points.append((residue.value_at(wave["time"], wave["vin"], amp_time),
                           residue.value_at(wave["time"], wave["vout"], sample_time)))
        vin, vout = (np.array(column) * 1000 for column in zip(*sorted(points)))
        axis.plot(vin, vout, "o-", markersize=3, label=corner)
    axis.plot([-50, 50], [-400, 400], "k:", linewidth=0.8, label="gain 8")
    axis.set_xlabel("residue at handover (mV)")
    axis.set_ylabel("backend plates (mV)")
    axis.set_title("Residue amplifier transfer, schematic")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def worst_model_corner(spec):
    """The corner whose model run printed the lowest SNDR, without mismatch."""
    worst = None
    for corner in ("tt", "ss", "ff"):
        path = os.path.join(spec, "model", corner, "command.log")
        if not os.path.exists(path):
            continue
        for line in open(path):
            if line.startswith("sndr_db = "):
                value = float(line.split("=")[1])
                if worst is None or value < worst[1]:
                    worst = (corner, value)
    return worst


def plot_spectrum(spec, out):
    worst = worst_model_corner(spec)
    if worst is None:
        raise FileNotFoundError(f"no model run in {spec}")
    corner, sndr = worst
    codes = np.loadtxt(os.path.join(spec, "model", corner, "tone_outputs.txt"), ndmin=2)[:, 1]
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    # full scale is a sine of 512 codes peak, whose bin holds (512 N / 2)^2
    full_scale = (512 * len(codes) / 2) ** 2
    level = 10 * np.log10(np.maximum(power, 1e-12) / full_scale)
    frequency = np.arange(len(level)) * 20.0 / len(codes)
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axis.plot(frequency[1:], level[1:], linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-130, 5)
    axis.set_title(f"Model, 2 MHz at -0.5 dBFS, {corner}, SNDR {sndr:.1f} dB, {len(codes)} samples")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    spec = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ardent_pipe/spec"
    if not os.path.isdir(spec):
        print(f"plot_datasheet: no sign-off results in {spec}", file=sys.stderr)
        return 1
    os.makedirs("doc/img", exist_ok=True)
    plot_ramp(spec, "doc/img/ramp_code_error.png")
    plot_residue(spec, "doc/img/residue_transfer.png")
    plot_spectrum(spec, "doc/img/model_spectrum.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
