#!/usr/bin/env python3
"""Model bench: trims the behavioural model as a production test would, then converts a 2 MHz tone.

The trim word comes from forced-code conversions with block parameters taken at the
corner's process, 1.80 V and 25 C. The tone is then converted with the parameters at the
corner itself, so the gain's drift over supply and temperature shows in the SNDR."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts import characterise as ch  # noqa: E402
from scripts import converter_deck as cd  # noqa: E402
from scripts import model_figures as mf  # noqa: E402
from scripts import model_run as mr  # noqa: E402
from scripts import spectrum as sp  # noqa: E402
from scripts import weight_estimator as we  # noqa: E402

SAMPLE_RATE = 20e6
TONE_SAMPLES = 2048
TONE_FREQUENCY = 2e6
FULL_SCALE_PEAK_V = 0.8
TONE_DBFS = -0.5
LSB_V = 1.6 / 1024

# forced-code inputs near +25 mV, spread across one output LSB
TRIM_INPUTS = 32
TRIM_CENTRE_V = 0.025

TRIM_SEED = 11
TONE_SEED = 12
TRIM_CONDITIONS = {"vdd": 1.80, "temp": 25.0}


def trim_inputs():
    return [TRIM_CENTRE_V + ((index + 0.5) / TRIM_INPUTS - 0.5) * LSB_V for index in range(TRIM_INPUTS)]


def find_trim(root, workdir, parameters):
    samples = []
    for level in trim_inputs():
        samples.append((level, True, we.FORCE_LOW))
        samples.append((level, True, we.FORCE_HIGH))
    results = mr.run(root, workdir, parameters, samples, trim=512, seed=TRIM_SEED, name="trim")
    if not all(valid for _, valid, _ in results):
        raise mr.ModelError("a forced-code conversion was not valid")
    raws = [raw for _, _, raw in results]
    pairs = list(zip(raws[0::2], raws[1::2]))
    return we.weight(pairs), we.trim_word(pairs)


def main():
    root = os.getcwd()
    workdir = cd.environment("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(cd.environment("SIGNOFF_VDD"))
    temp = float(cd.environment("SIGNOFF_TEMP"))

    # trim at the corner's process, 1.80 V and 25 C
    at_corner_dir = os.path.join(workdir, "corner")
    os.makedirs(at_corner_dir, exist_ok=True)
    at_corner = ch.characterise(root, at_corner_dir)
    if abs(vdd - TRIM_CONDITIONS["vdd"]) < 1e-9 and abs(temp - TRIM_CONDITIONS["temp"]) < 1e-9:
        at_trim = at_corner
    else:
        trim_dir = os.path.join(workdir, "trim")
        os.makedirs(trim_dir, exist_ok=True)
        at_trim = ch.characterise(root, trim_dir, **TRIM_CONDITIONS)
    weight, trim = find_trim(root, workdir, at_trim)

    # tone at the corner
    signal_bin = sp.coherent_bin(TONE_SAMPLES, SAMPLE_RATE, TONE_FREQUENCY)
    frequency = signal_bin * SAMPLE_RATE / TONE_SAMPLES
    amplitude = FULL_SCALE_PEAK_V * 10 ** (TONE_DBFS / 20)
    phase = np.random.default_rng(TONE_SEED).uniform(0, 2 * np.pi)
    wave = sp.tone(TONE_SAMPLES, SAMPLE_RATE, frequency, amplitude, phase)
    results = mr.run(root, workdir, at_corner, [(level, False, 0) for level in wave], trim=trim,
                     seed=TONE_SEED, name="tone")
    missing = sum(1 for _, valid, _ in results if not valid)
    if missing:
        raise mr.ModelError(f"{missing} of {TONE_SAMPLES} tone codes not valid")
    result = sp.figures([code for code, _, _ in results], signal_bin)

    print(f"model at {corner}: gain {at_corner['amp_gain']:.3f} at the corner, "
          f"{at_trim['amp_gain']:.3f} at 1.80 V and 25 C; tone {frequency / 1e6:.4f} MHz, "
          f"{TONE_SAMPLES} samples, {TONE_DBFS} dBFS")
    print(f"weight = {weight:.4f}")
    print(f"trim = {trim}")
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"sfdr_db = {result['sfdr_db']:.3f}")
    print(f"enob_bits = {result['enob_bits']:.3f}")
    print(f"overrange_margin_mv = {mf.overrange_margin_mv(at_corner):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (cd.BenchError, mr.ModelError, sp.SpectrumError, we.EstimatorError, mf.FigureError, ch.CharacteriseError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
