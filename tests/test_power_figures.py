import numpy as np
import pytest

from scripts import power_figures as pf


def test_average_of_a_square_wave_is_its_duty_cycle():
    time = np.array([0.0, 1.0, 1.0 + 1e-12, 3.0, 3.0 + 1e-12, 4.0])
    value = np.array([1.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert pf.average(time, value, 0.0, 4.0) == pytest.approx(0.5, rel=1e-6)
    assert pf.average(time, value, 1.5, 2.5) == pytest.approx(0.0, abs=1e-9)


def test_supply_power_counts_each_source_with_its_voltage():
    time = np.linspace(0, 100e-9, 101)
    sources = {"vdd": (1.8, np.full(101, -200e-6)), "vrefn": (0.45, np.full(101, +100e-6))}
    power = pf.supply_power(time, sources, 10e-9, 60e-9)
    assert power["vdd"] == pytest.approx(360e-6)
    assert power["vrefn"] == pytest.approx(45e-6)
    doubled = pf.supply_power(time, {"vdd": (1.8, np.full(101, -400e-6))}, 10e-9, 60e-9)
    assert doubled["vdd"] == pytest.approx(2 * power["vdd"])


def test_window_outside_the_run_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(pf.FigureError):
        pf.average(time, np.zeros(11), 50e-9, 150e-9)
    with pytest.raises(pf.FigureError):
        pf.average(time, np.zeros(11), 60e-9, 50e-9)
    with pytest.raises(pf.FigureError):
        pf.supply_power(time, {}, 10e-9, 20e-9)
