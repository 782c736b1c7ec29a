import numpy as np
import pytest

from scripts import noise_figures as nf


def test_ktc_of_half_a_picofarad():
    # 2 kT/C for 0.5 pF at 25 C is (128.3 uV)^2
    assert np.sqrt(nf.ktc_differential(0.5e-12, 25.0)) == pytest.approx(128.3e-6, rel=2e-3)
    assert nf.ktc_differential(0.25e-12, 25.0) == pytest.approx(2 * nf.ktc_differential(0.5e-12, 25.0))
    assert nf.ktc_differential(0.5e-12, 85.0) > nf.ktc_differential(0.5e-12, 25.0)


def test_capacitance_from_ac():
    c = 0.5e-12
    f = 1e6
    assert nf.capacitance_from_ac(f, 1 / (2 * np.pi * f * c)) == pytest.approx(c)
    with pytest.raises(nf.FigureError):
        nf.capacitance_from_ac(f, 0.0)


def test_white_noise_through_a_window():
    frequency = np.logspace(3, 12, 4000)
    density = np.full_like(frequency, 1e-16)
    window = 4e-9
    assert nf.windowed_variance(frequency, density, window) == pytest.approx(1e-16 / (2 * window), rel=0.02)
    assert nf.windowed_variance(frequency, density, 2 * window) == pytest.approx(
        nf.windowed_variance(frequency, density, window) / 2, rel=0.02)


def test_spectrum_faults_fail():
    frequency = np.logspace(3, 12, 100)
    with pytest.raises(nf.FigureError):
        nf.windowed_variance(frequency[::-1], np.ones(100), 1e-9)
    with pytest.raises(nf.FigureError):
        nf.windowed_variance(frequency, -np.ones(100), 1e-9)
    with pytest.raises(nf.FigureError):
        nf.windowed_variance(np.logspace(3, 6, 100), np.ones(100), 1e-9)
    with pytest.raises(nf.FigureError):
        nf.windowed_variance(frequency, np.ones(100), 0.0)


def test_total_adds_variances():
    assert nf.total_rms({"a": 9e-8, "b": 16e-8}) == pytest.approx(5e-4)
    with pytest.raises(nf.FigureError):
        nf.total_rms({"a": -1.0})
