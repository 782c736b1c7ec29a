import pytest

from scripts import model_figures as mf


def ideal(gain=8.0, coarse=0.0, amp=0.0, backend=0.0):
    parameters = {f"backend_step_{trial}_v": 0.4 / 2 ** trial for trial in range(1, 7)}
    parameters.update({"amp_gain": gain, "coarse_step_6_v": 0.025, "coarse_offset_v": coarse,
                       "amp_offset_v": amp, "backend_offset_v": backend})
    return parameters


def test_ideal_margin_is_half_a_coarse_step():
    # +-400 mV at the backend is +-50 mV at the input, 25 mV beyond the nominal residue
    assert mf.overrange_margin_mv(ideal()) == pytest.approx(25.0)


def test_highest_gain_leaves_less():
    assert mf.overrange_margin_mv(ideal(gain=8.96)) == pytest.approx(400 / 8.96 - 25)


def test_offsets_of_either_sign_cost_their_sum():
    assert mf.overrange_margin_mv(ideal(coarse=0.004, amp=-0.003)) == pytest.approx(18.0)
    assert mf.overrange_margin_mv(ideal(coarse=-0.004, amp=0.003)) == pytest.approx(18.0)
    # offsets that cancel cost nothing
    assert mf.overrange_margin_mv(ideal(coarse=0.004, amp=0.004)) == pytest.approx(25.0)


def test_backend_offset_counts_at_the_input():
    assert mf.overrange_margin_mv(ideal(backend=0.016)) == pytest.approx(23.0)
    # a backend that trips high moves its range up, with a coarse offset that moves the residue up
    assert mf.overrange_margin_mv(ideal(coarse=0.002, backend=0.016)) == pytest.approx(25.0)
    assert mf.overrange_margin_mv(ideal(coarse=0.002, backend=-0.016)) == pytest.approx(21.0)


def test_missing_or_bad_parameters_fail():
    parameters = ideal()
    del parameters["amp_offset_v"]
    with pytest.raises(mf.FigureError):
        mf.overrange_margin_mv(parameters)
    with pytest.raises(mf.FigureError):
        mf.overrange_margin_mv(ideal(gain=-8.0))
