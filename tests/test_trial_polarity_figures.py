import numpy as np
import pytest

from scripts import trial_polarity_figures as tpf

VDD = 1.8
NS = 1e-9
DP = (VDD, 0.0)
DN = (0.0, VDD)


def scan_columns(conversions):
    """A synthetic scan of conversions given as (start_ns, done_ns, end_ns, delta_v, [(dp, dn)] * 6),
    on a 10 ps grid, with track high between them."""
    stop = conversions[-1][2] + 1.0
    time = np.round(np.arange(0.0, stop, 0.01), 6)
    columns = {name: np.zeros_like(time) for name in tpf.NAMES}
    columns["track"][:] = VDD
    previous_end = 0.0
    for start, done, end, delta, trials in conversions:
        columns["track"][(time >= start) & (time < end)] = 0.0
        columns["cdone"][(time >= done) & (time < end)] = VDD
        columns["plates"][time >= previous_end] = delta
        previous_end = end
        for trial, (dp, dn) in enumerate(trials, start=1):
            columns[f"dp{trial}"][(time >= done - 1.0) & (time < end)] = dp
            columns[f"dn{trial}"][(time >= done - 1.0) & (time < end)] = dn
    return time * NS, columns


def write_scan(path, time, columns):
    with open(path, "w") as out:
        for index, at in enumerate(time):
            out.write(" ".join(f"{at:.12e} {columns[name][index]:.9e}" for name in tpf.NAMES) + "\n")


def test_classify_tells_dp_from_dn_and_every_bad_kind():
    assert tpf.classify(VDD, 0.0, VDD) == (tpf.GOOD, 1)
    assert tpf.classify(0.0, VDD, VDD) == (tpf.GOOD, -1)
    assert tpf.classify(1.75, 1.78, VDD) == ("both high", 0)
    assert tpf.classify(0.02, 0.1, VDD) == ("neither high", 0)
    assert tpf.classify(VDD, 0.9, VDD) == ("between rails", 0)
    assert tpf.classify(0.25, VDD, VDD) == ("between rails", 0)
    assert tpf.classify(VDD, 0.15, VDD) == (tpf.GOOD, 1)
    assert tpf.classify(1.65, 0.0, VDD) == (tpf.GOOD, 1)


def test_scan_file_reads_each_trial_on_its_own_columns(tmp_path):
    vectors = dict(tpf.COLUMNS)
    assert (vectors["dp1"], vectors["dn1"], vectors["dn6"]) == ("v(cdp1)", "v(cdn1)", "v(cdn6)")
    trials_a = [DP, DN, DN, DP, DN, (VDD, 1.0)]
    trials_b = [DN, DP, DP, DN, DP, DN]
    time, columns = scan_columns([(1.0, 8.0, 12.0, -2e-5, trials_a), (13.5, 19.0, 24.0, 3e-5, trials_b)])
    path = tmp_path / "scan.txt"
    write_scan(path, time, columns)
    time, signals = tpf.read_scan(str(path))
    rows = tpf.conversions(time, signals["track"], signals["cdone"], VDD, 0.2 * NS)
    assert rows[:, 0] / NS == pytest.approx([1.0, 13.5], abs=0.01)
    assert rows[:, 1] / NS == pytest.approx([8.0, 19.0], abs=0.01)
    levels = tpf.trial_levels(time, signals, rows[:, 2])
    assert levels.shape == (2, 6, 2)
    assert levels == pytest.approx(np.array([trials_a, trials_b]))
    assert tpf.decisions(levels, VDD).tolist() == [[1, -1, -1, 1, -1, 0], [-1, 1, 1, -1, 1, -1]]
    plates = np.interp(rows[:, 0] - 0.1 * NS, time, signals["plates"])
    assert plates == pytest.approx([-2e-5, 3e-5])


def test_conversion_without_coarse_done_raises():
    time, columns = scan_columns([(1.0, 8.0, 12.0, 0.0, [DP] * 6), (13.5, 30.0, 24.0, 0.0, [DP] * 6)])
    with pytest.raises(tpf.FigureError, match="conversion 2"):
        tpf.conversions(time, columns["track"], columns["cdone"], VDD, 0.2 * NS)


def test_coarse_done_after_the_read_raises():
    time, columns = scan_columns([(1.0, 11.9, 12.0, 0.0, [DP] * 6)])
    with pytest.raises(tpf.FigureError):
        tpf.conversions(time, columns["track"], columns["cdone"], VDD, 0.2 * NS)


def test_slowest_conversion_in_either_order():
    assert tpf.slowest([-100, 35], [9.0 * NS, 6.0 * NS]) == (-100, pytest.approx(9.0 * NS))
    assert tpf.slowest([35, -100], [6.0 * NS, 9.0 * NS]) == (-100, pytest.approx(9.0 * NS))
    with pytest.raises(tpf.FigureError):
        tpf.slowest([], [])


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("content", ["", "1e-9 0.5 1e-9\n2e-9 0.4 2e-9\n", "not a number\n"])
def test_garbled_scan_raises(tmp_path, content):
    path = tmp_path / "scan.txt"
    path.write_text(content)
    with pytest.raises(tpf.FigureError):
        tpf.read_scan(str(path))


def test_missing_or_nan_scan_raises(tmp_path):
    with pytest.raises(tpf.FigureError):
        tpf.read_scan(str(tmp_path / "missing.txt"))
    time, columns = scan_columns([(1.0, 8.0, 12.0, 0.0, [DP] * 6)])
    columns["dn3"][40] = np.nan
    path = tmp_path / "scan.txt"
    write_scan(path, time, columns)
    with pytest.raises(tpf.FigureError):
        tpf.read_scan(str(path))


def test_flip_is_between_the_decided_neighbours_and_keeps_its_sign():
    deltas = [-30, -20, -10, 0, 10, 20]
    rising = [-1, -1, 0, 0, 1, 1]
    assert tpf.flips(deltas, rising) == [(-20, 10, True)]
    assert tpf.flips(deltas[::-1], rising[::-1]) == [(-20, 10, True)]
    assert tpf.flips(deltas, [-value for value in rising]) == [(-20, 10, False)]
    assert tpf.flips(deltas, [1] * 6) == []


def test_every_flip_is_kept_in_order():
    deltas = [-40, -30, -20, -10, 0, 10]
    decided = [-1, 1, 1, -1, -1, 1]
    expected = [(-40, -30, True), (-20, -10, False), (0, 10, True)]
    assert tpf.flips(deltas, decided) == expected
    assert tpf.flips(deltas[::-1], decided[::-1]) == expected


def test_fine_deltas_cover_each_bracket_with_margin_on_whole_steps():
    assert tpf.fine_deltas([(-12, 3)], 10, 5) == [-25, -20, -15, -10, -5, 0, 5, 10, 15]
    merged = tpf.fine_deltas([(0, 0), (30, 40), (12, 12)], 10, 5)
    assert merged == list(range(-10, 51, 5))
    assert tpf.fine_deltas([(30, 40), (0, 0)], 10, 5) == tpf.fine_deltas([(0, 0), (30, 40)], 10, 5)
    assert all(isinstance(delta, int) for delta in merged)
    with pytest.raises(tpf.FigureError):
        tpf.fine_deltas([(10, 0)], 10, 5)


def test_bad_trials_counts_both_high_and_between_rails_with_their_delta():
    good = [DP] * 6
    both = [DP, DP, (1.7, 1.8), DN, DN, DN]
    between = [DN, (0.0, 0.8), DN, DN, DN, DN]
    found = tpf.bad_trials([40, -15, -90], [good, both, between], VDD)
    assert [(delta, trial, kind) for delta, trial, kind, _, _ in found] == [
        (-90, 2, "between rails"), (-15, 3, "both high")]
    assert found[0][3:] == pytest.approx((0.0, 0.8))
    assert tpf.bad_trials([40], [good], VDD) == []
