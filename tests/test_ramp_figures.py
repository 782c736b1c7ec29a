import numpy as np
import pytest

from scripts import ramp_figures as rf


def write_columns(path, time, columns):
    with open(path, "w") as out:
        for i, t in enumerate(time):
            out.write(" ".join(f"{t:.12e} {c[i]:.6e}" for c in columns) + "\n")


def test_crossings_rising_and_falling_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert rf.crossings(time, value, 0.9, rising=True) == pytest.approx([0.5])
    assert rf.crossings(time, value, 0.9, rising=False) == pytest.approx([2.5])


def test_local_inl_of_an_ideal_ramp_is_zero_and_catches_one_step():
    levels = np.linspace(-0.1, 0.1, 8)
    codes = np.round(512 + levels / rf.LSB_V)
    assert rf.local_inl(levels, codes) <= 0.5
    bent = codes.copy()
    bent[4] += 4
    assert 3.0 < rf.local_inl(levels, bent) < 4.0


def test_local_inl_ignores_gain_and_offset_but_not_scale_of_the_error():
    levels = np.linspace(-0.1, 0.1, 8)
    doubled = 2 * (512 + levels / rf.LSB_V)
    assert rf.local_inl(levels, doubled) == pytest.approx(0.0, abs=1e-9)
    error = np.array([0, 0, 0, 2, 0, 0, 0, 0])
    single = rf.local_inl(levels, 512 + levels / rf.LSB_V + error)
    double = rf.local_inl(levels, 512 + levels / rf.LSB_V + 2 * error)
    assert double == pytest.approx(2 * single)


def test_local_inl_rejects_short_or_mismatched_input():
    with pytest.raises(rf.FigureError):
        rf.local_inl([0.0, 0.1], [1, 2])
    with pytest.raises(rf.FigureError):
        rf.local_inl([0.0, 0.1, 0.2], [1, 2])


def test_latency_pairs_each_edge_with_its_own_done():
    edges = np.array([0.0, 50e-9, 100e-9])
    done = np.array([20e-9, 75e-9, 118e-9])
    assert rf.latencies(edges, done, 3) == pytest.approx([20e-9, 25e-9, 18e-9])
    assert max(rf.latencies(edges, done, 3)) == pytest.approx(25e-9)
    done_other_order = np.array([25e-9, 70e-9, 118e-9])
    assert max(rf.latencies(edges, done_other_order, 3)) == pytest.approx(25e-9)


def test_latency_fails_on_a_missing_done():
    with pytest.raises(rf.FigureError):
        rf.latencies(np.array([0.0, 50e-9]), np.array([20e-9]), 2)


def test_handover_margin_uses_the_next_coarse_done_and_keeps_the_sign():
    edges = np.array([0.0, 50e-9, 100e-9, 150e-9])
    backend_done = np.array([30e-9, 90e-9, 135e-9])
    coarse_done = np.array([10e-9, 60e-9, 110e-9, 160e-9])
    margins = rf.handover_margins(edges, backend_done, coarse_done, 3)
    assert margins == pytest.approx([30e-9, 20e-9, 25e-9])
    late = rf.handover_margins(edges, np.array([30e-9, 115e-9, 135e-9]), coarse_done, 3)
    assert min(late) == pytest.approx(-5e-9)


def test_coarse_step_recovers_a_known_step_and_its_scale():
    step = 0.05
    coarse = np.array([20, 10, 30, 2])
    residue = np.array([0.01, -0.02, 0.003, 0.0])
    levels = (coarse - 16) * step + residue
    assert rf.coarse_step(levels, coarse, residue) == pytest.approx(step)
    doubled = (coarse - 16) * 2 * step + residue
    assert rf.coarse_step(doubled, coarse, residue) == pytest.approx(2 * step)
    assert rf.coarse_step(-levels, 32 - coarse, -residue) == pytest.approx(step)
    with pytest.raises(rf.FigureError):
        rf.coarse_step([0.0], [16], [0.0])


def test_bus_value_reads_msb_first():
    time = np.array([0.0, 1.0])
    signals = {"b1": np.array([1.8, 1.8]), "b0": np.array([0.0, 0.0])}
    assert list(rf.bus_value(time, signals, ["b1", "b0"], [0.5], 0.9)) == [2]
    assert list(rf.bus_value(time, signals, ["b0", "b1"], [0.5], 0.9)) == [1]


def test_coarse_value_weights():
    assert rf.coarse_value([1, 0, 0, 0, 0, 0]) == 16
    assert rf.coarse_value([0, 0, 0, 0, 1, 1]) == 2
    assert rf.coarse_value([1, 1, 1, 1, 1, 1]) == 32


def test_read_wrdata_round_trip_and_garbage(tmp_path):
    path = tmp_path / "run.txt"
    time = np.array([0.0, 1e-9, 2e-9])
    write_columns(path, time, [np.array([0, 1, 2.0]), np.array([3, 4, 5.0])])
    t, signals = rf.read_wrdata(path, ["a", "b"])
    assert list(signals["b"]) == [3, 4, 5]
    with pytest.raises(rf.FigureError):
        rf.read_wrdata(path, ["a", "b", "c"])
    (tmp_path / "bad.txt").write_text("0 1 x\n")
    with pytest.raises(rf.FigureError):
        rf.read_wrdata(tmp_path / "bad.txt", ["a"])
    with pytest.raises(rf.FigureError):
        rf.read_wrdata(tmp_path / "missing.txt", ["a"])


def test_idle_is_fall_to_next_rise_and_the_shortest_wins_in_either_order():
    falls = np.array([30e-9, 80e-9, 130e-9])
    rises = np.array([10e-9, 52e-9, 95e-9, 160e-9])
    assert rf.idle_times(falls, rises, 3) == pytest.approx([22e-9, 15e-9, 30e-9])
    assert min(rf.idle_times(falls, rises, 3)) == pytest.approx(15e-9)
    swapped = np.array([10e-9, 60e-9, 95e-9, 145e-9])
    assert rf.idle_times(falls, swapped, 3) == pytest.approx([30e-9, 15e-9, 15e-9])
    late_first = np.array([10e-9, 45e-9, 110e-9, 160e-9])
    assert min(rf.idle_times(falls, late_first, 3)) == pytest.approx(15e-9)
    assert rf.idle_times(falls, late_first, 3)[1] == pytest.approx(30e-9)


def test_idle_does_not_take_a_rise_before_its_fall():
    falls = np.array([30e-9])
    assert rf.idle_times(falls, np.array([29e-9, 44e-9]), 1) == pytest.approx([14e-9])


@pytest.mark.parametrize("falls, rises", [
    (np.array([30e-9, 80e-9]), np.array([50e-9])),
    (np.array([30e-9]), np.array([50e-9, 90e-9])),
    (np.array([30e-9, np.nan]), np.array([50e-9, 90e-9])),
    (np.array([30e-9, 80e-9]), np.array([50e-9, np.nan])),
])
def test_idle_with_a_missing_or_garbled_edge_fails(falls, rises):
    with pytest.raises(rf.FigureError):
        rf.idle_times(falls, rises, 2)


def test_sampling_edges_start_after_the_synchronised_reset():
    time = np.linspace(0, 190e-9, 1901)
    clk = np.where((time % 50e-9) < 25e-9, 1.8, 0.0)
    reset = np.where(time > 55.3e-9, 1.8, 0.0)
    reset[:5] = 1.8
    edges = rf.sampling_edges(time, clk, reset, 0.9)
    assert edges == pytest.approx([100e-9, 150e-9], abs=0.2e-9)
    later = np.where(time > 105.3e-9, 1.8, 0.0)
    assert rf.sampling_edges(time, clk, later, 0.9) == pytest.approx([150e-9], abs=0.2e-9)


def test_placed_sampling_edges_check_the_count_and_the_first_edge():
    time = np.linspace(0, 190e-9, 1901)
    clk = np.where((time % 50e-9) < 25e-9, 1.8, 0.0)
    reset = np.where(time > 55.3e-9, 1.8, 0.0)
    edges = rf.placed_sampling_edges(time, clk, reset, 0.9, 2, 100e-9)
    assert edges == pytest.approx([100e-9, 150e-9], abs=0.2e-9)
    with pytest.raises(rf.FigureError):
        rf.placed_sampling_edges(time, clk, reset, 0.9, 3, 100e-9)
    with pytest.raises(rf.FigureError):
        rf.placed_sampling_edges(time, clk, reset, 0.9, 2, 150e-9)
    with pytest.raises(rf.FigureError):
        rf.placed_sampling_edges(time, clk, reset, 0.9, 2, 50e-9)


@pytest.mark.parametrize("reset", [
    np.zeros(2001),
    np.where(np.linspace(0, 200e-9, 2001) > 55e-9, 1.8, 0.0) * (np.linspace(0, 200e-9, 2001) < 120e-9),
])
def test_sampling_edges_fail_without_a_clean_release(reset):
    time = np.linspace(0, 200e-9, 2001)
    clk = np.where((time % 50e-9) < 25e-9, 1.8, 0.0)
    with pytest.raises(rf.FigureError):
        rf.sampling_edges(time, clk, reset, 0.9)


def test_pair_after_fails_on_too_few_starts():
    with pytest.raises(rf.FigureError):
        rf.pair_after(np.array([0.0]), np.array([1.0, 2.0]), 2)


def test_local_inl_and_coarse_step_do_not_depend_on_the_order():
    order = [0, 4, 1, 5, 2, 6, 3, 7]
    levels = np.linspace(-0.7, 0.7, 8)
    codes = np.round(512 + levels / rf.LSB_V) + np.array([0, 0, 3, 0, 0, -1, 0, 0])
    assert rf.local_inl(levels[order], codes[order]) == pytest.approx(rf.local_inl(levels, codes))
    step = 0.05
    coarse = np.array([2, 6, 10, 14, 18, 22, 26, 30])
    residue = np.linspace(-0.02, 0.02, 8)
    ramp = (coarse - 16) * step + residue
    assert rf.coarse_step(ramp[order], coarse[order], residue[order], minimum_distance=2) == pytest.approx(step)
