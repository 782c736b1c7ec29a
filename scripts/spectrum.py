"""SNDR, SFDR and ENOB of a coherently sampled tone from the converter's codes."""
import math

import numpy as np

HARMONICS = 5


class SpectrumError(Exception):
    pass


def tone(samples, sample_rate, frequency, amplitude, phase):
    """A coherent tone: frequency must put a whole, odd number of cycles in the record."""
    cycles = frequency * samples / sample_rate
    if abs(cycles - round(cycles)) > 1e-9 or round(cycles) % 2 == 0:
        raise SpectrumError(f"{cycles:g} cycles in {samples} samples is not a whole odd number")
    index = np.arange(samples)
    return amplitude * np.sin(2 * math.pi * frequency * index / sample_rate + phase)


def coherent_bin(samples, sample_rate, target):
    """The odd bin nearest the target frequency, so the tone is coherent and visits every code."""
    nearest = int(round(target * samples / sample_rate))
    candidates = [nearest - 1, nearest, nearest + 1]
    odd = [candidate for candidate in candidates if candidate % 2 == 1 and 0 < candidate < samples // 2]
    return min(odd, key=lambda candidate: abs(candidate - target * samples / sample_rate))


def figures(codes, signal_bin):
    """SNDR, SFDR and ENOB in dB and bits from a rectangular-window spectrum of a coherent record."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 64:
        raise SpectrumError(f"a record of {codes.size} codes is too short")
    if not np.all(np.isfinite(codes)):
        raise SpectrumError("the record holds a missing code")
    half = len(codes) // 2
    if not 0 < signal_bin < half:
        raise SpectrumError(f"signal bin {signal_bin} outside 1 to {half - 1}")
    power = np.abs(np.fft.rfft(codes - codes.mean()))[:half] ** 2
    signal = power[signal_bin]
    if signal <= 0:
        raise SpectrumError("no power in the signal bin")
    rest = power.copy()
    rest[0] = 0.0
    rest[signal_bin] = 0.0
    noise = rest.sum()
    if noise <= 0:
        raise SpectrumError("no noise or distortion at all, the record cannot be a conversion")
    sndr = 10 * math.log10(signal / noise)
    sfdr = 10 * math.log10(signal / rest.max())
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob_bits": (sndr - 1.76) / 6.02}
