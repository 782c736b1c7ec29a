import math

import numpy as np
import pytest

from scripts import spectrum as sp

SAMPLES = 2048
RATE = 20e6


def quantised(amplitude_codes, phase=0.3, step=1):
    signal_bin = sp.coherent_bin(SAMPLES, RATE, 2e6)
    wave = sp.tone(SAMPLES, RATE, signal_bin * RATE / SAMPLES, amplitude_codes, phase)
    return signal_bin, step * np.round((511.5 + wave) / step)


def test_bin_is_odd_and_near_two_megahertz():
    signal_bin = sp.coherent_bin(SAMPLES, RATE, 2e6)
    assert signal_bin % 2 == 1
    assert abs(signal_bin * RATE / SAMPLES - 2e6) < RATE / SAMPLES


def test_ideal_ten_bit_quantiser():
    # full-scale sine: 6.02 N + 1.76 dB, less 0.5 dB for the -0.5 dBFS tone
    signal_bin, codes = quantised(511.5 * 10 ** (-0.5 / 20))
    result = sp.figures(codes, signal_bin)
    assert result["sndr_db"] == pytest.approx(61.96 - 0.5, abs=0.4)
    assert result["enob_bits"] == pytest.approx((result["sndr_db"] - 1.76) / 6.02)


def test_nine_bit_quantiser_loses_six_decibels():
    signal_bin, codes = quantised(511.5 * 10 ** (-0.5 / 20))
    _, coarse = quantised(511.5 * 10 ** (-0.5 / 20), step=2)
    assert sp.figures(coarse, signal_bin)["sndr_db"] == pytest.approx(
        sp.figures(codes, signal_bin)["sndr_db"] - 6.02, abs=0.6)


def test_known_harmonic_sets_sfdr():
    signal_bin = sp.coherent_bin(SAMPLES, RATE, 2e6)
    index = np.arange(SAMPLES)
    wave = 400 * np.sin(2 * math.pi * signal_bin * index / SAMPLES)
    wave += 4 * np.sin(2 * math.pi * 3 * signal_bin * index / SAMPLES)
    noise = np.random.default_rng(7).normal(0, 0.01, SAMPLES)
    result = sp.figures(512 + wave + noise, signal_bin)
    assert result["sfdr_db"] == pytest.approx(40.0, abs=0.1)
    assert result["sndr_db"] == pytest.approx(40.0, abs=0.1)


def test_wrong_signal_bin_reads_low():
    signal_bin, codes = quantised(480)
    assert sp.figures(codes, signal_bin + 2)["sndr_db"] < 0


def test_incoherent_or_even_tone_fails():
    with pytest.raises(sp.SpectrumError):
        sp.tone(SAMPLES, RATE, 2e6, 1.0, 0.0)
    with pytest.raises(sp.SpectrumError):
        sp.tone(SAMPLES, RATE, 204 * RATE / SAMPLES, 1.0, 0.0)


def test_missing_or_short_record_fails():
    signal_bin, codes = quantised(480)
    broken = codes.copy()
    broken[100] = np.nan
    with pytest.raises(sp.SpectrumError):
        sp.figures(broken, signal_bin)
    with pytest.raises(sp.SpectrumError):
        sp.figures(codes[:10], signal_bin)
    with pytest.raises(sp.SpectrumError):
        sp.figures(np.full(SAMPLES, 512.0), signal_bin)
