import numpy as np
import pytest

from scripts import ramp_figures as rf
from scripts import sequence_figures as sf

NS = 1e-9


def test_tracking_is_measured_from_the_last_rise_to_the_fall_at_the_edge():
    edges = np.array([50, 100, 150]) * NS
    rises = np.array([25.0, 80.0, 149.3]) * NS
    falls = np.array([50.2, 100.1, 150.3]) * NS
    assert sf.tracking_times(edges, rises, falls) * 1e9 == pytest.approx([25.2, 20.1, 1.0])


def test_an_edge_without_tracking_is_not_taken():
    edges = np.array([50, 100, 150]) * NS
    rises = np.array([25.0, 120.0]) * NS
    falls = np.array([50.2, 150.2]) * NS
    times = sf.tracking_times(edges, rises, falls)
    assert times[1] == 0.0
    assert times[0] * 1e9 == pytest.approx(25.2)
    assert times[2] * 1e9 == pytest.approx(30.2)


def test_a_fall_long_after_the_edge_does_not_count_as_the_sample():
    edges = np.array([50.0]) * NS
    assert sf.tracking_times(edges, np.array([20.0]) * NS, np.array([55.0]) * NS)[0] == 0.0


def test_tracking_since_the_start_counts_from_the_start():
    times = sf.tracking_times(np.array([80.0]) * NS, np.array([]), np.array([80.2]) * NS, start=0.0)
    assert times[0] * 1e9 == pytest.approx(80.2)


def test_tracking_rejects_garbled_input():
    with pytest.raises(rf.FigureError):
        sf.tracking_times(np.array([]), np.array([]), np.array([]))
    with pytest.raises(rf.FigureError):
        sf.tracking_times(np.array([50.0]) * NS, np.array([np.nan]), np.array([50.2]) * NS)


def test_latencies_skip_a_lost_sample_and_pair_a_late_done():
    edges = np.array([0, 50, 100, 150]) * NS
    tracking = np.array([20, 1, 0, 25]) * NS
    done = np.array([48.0, 113.0, 195.0]) * NS
    assert sf.taken_latencies(edges, tracking, done) * 1e9 == pytest.approx([48.0, 63.0, 45.0])


def test_latencies_fail_on_a_missing_done_or_no_sample():
    edges = np.array([0, 50]) * NS
    with pytest.raises(rf.FigureError):
        sf.taken_latencies(edges, np.array([20, 20]) * NS, np.array([48.0]) * NS)
    with pytest.raises(rf.FigureError):
        sf.taken_latencies(edges, np.array([0, 0]), np.array([48.0]) * NS)
    with pytest.raises(rf.FigureError):
        sf.taken_latencies(edges, np.array([20]) * NS, np.array([48.0]) * NS)


def test_code_spread_is_the_worst_distance_from_the_median_in_either_direction():
    assert sf.code_spread([520, 520, 521, 526], [1, 1, 1, 1]) == pytest.approx(5.5)
    assert sf.code_spread([520, 520, 519, 514], [1, 1, 1, 1]) == pytest.approx(5.5)
    assert sf.code_spread([520, 520, 520, 520, 523], [1] * 5) == pytest.approx(3.0)
    assert sf.code_spread([523, 520, 520, 520, 520], [1] * 5) == pytest.approx(3.0)


def test_code_spread_leaves_out_invalid_codes_and_fails_without_any():
    assert sf.code_spread([520, 526, 520], [1, 0, 1]) == 0.0
    assert sf.code_spread([520, 526], [0, 0]) == sf.MISSED_CODE_LSB
    with pytest.raises(rf.FigureError):
        sf.code_spread([520, 520], [1])
    with pytest.raises(rf.FigureError):
        sf.code_spread([], [])


def test_latency_growth_keeps_its_sign():
    assert sf.latency_growth(np.array([48.3, 51.1, 64.0]) * NS) * 1e9 == pytest.approx(15.7)
    assert sf.latency_growth(np.array([64.0, 51.1, 48.3]) * NS) * 1e9 == pytest.approx(-15.7)


def test_latency_growth_rejects_short_or_garbled_input():
    with pytest.raises(rf.FigureError):
        sf.latency_growth([48e-9])
    with pytest.raises(rf.FigureError):
        sf.latency_growth([48e-9, np.nan])
