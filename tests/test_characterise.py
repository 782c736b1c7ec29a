import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from scripts import characterise as ch  # noqa: E402

NS = 1e-9
VDD = 1.8


def smooth_step(times, at, height, width=0.1 * NS):
    return height * np.clip((times - at) / width, 0.0, 1.0)


# Trial steps

def staircase(steps, spacing=1.5 * NS, start=1 * NS):
    times = np.arange(0, start + 2 * len(steps) * spacing + 1 * NS, 0.01 * NS)
    values = np.zeros_like(times)
    edges = []
    for trial, step in enumerate(steps):
        down = start + 2 * trial * spacing
        up = down + spacing
        values += smooth_step(times, down, -step) + smooth_step(times, up, step)
        edges += [down, up]
    return times, values, edges


def test_trial_steps_known_answer():
    ideal = [0.4, 0.2, 0.1]
    times, values, edges = staircase([0.41, 0.19, 0.1])
    moves = ch.edge_moves(times, values, edges, 1.5 * NS)
    steps = ch.trial_steps(moves, ideal)
    assert steps == pytest.approx([0.41, 0.19, 0.1], abs=1e-6)


def test_trial_steps_average_both_directions():
    steps = ch.trial_steps([-0.402, 0.398], [0.4])
    assert steps == pytest.approx([0.4])


def test_trial_steps_catch_factor_of_two():
    with pytest.raises(ch.CharacteriseError):
        ch.trial_steps([-0.8, 0.8], [0.4])
    with pytest.raises(ch.CharacteriseError):
        ch.trial_steps([-0.2, 0.2], [0.4])


def test_trial_steps_catch_swapped_sign():
    with pytest.raises(ch.CharacteriseError):
        ch.trial_steps([0.4, -0.4], [0.4])


def test_trial_steps_need_both_edges():
    with pytest.raises(ch.CharacteriseError):
        ch.trial_steps([-0.4], [0.4])


# Comparator trip

def comparator_ramp(trip, span=0.02, decisions=40, rising=True, resolve=True):
    period, high = 1 * NS, 0.5 * NS
    times = np.arange(0, (decisions + 2) * period, 0.01 * NS)
    fraction = np.clip(times / (decisions * period), 0, 1)
    vin = span * (fraction - 0.5) * (1 if rising else -1)
    clk = np.zeros_like(times)
    outp = np.full_like(times, VDD)
    outn = np.full_like(times, VDD)
    for index in range(decisions):
        rise = index * period + 0.5 * NS
        on = (times >= rise) & (times < rise + high)
        clk[on] = VDD
        sampled = np.interp(rise, times, vin)
        settled = on & (times >= rise + 0.2 * NS)
        if resolve:
            if sampled > trip:
                outn[settled] = 0.0
            else:
                outp[settled] = 0.0
    return times, vin, clk, outp, outn


@pytest.mark.parametrize("trip", [0.0031, -0.0047])
def test_comparator_trip_known_answer(trip):
    step = 0.02 / 40
    assert ch.comparator_trip(*comparator_ramp(trip)) == pytest.approx(trip, abs=step)


def test_comparator_trip_either_ramp_direction():
    step = 0.02 / 40
    assert ch.comparator_trip(*comparator_ramp(0.002, rising=False)) == pytest.approx(0.002, abs=step)


def test_comparator_trip_swapped_outputs_fail():
    times, vin, clk, outp, outn = comparator_ramp(0.001)
    with pytest.raises(ch.CharacteriseError):
        ch.comparator_trip(times, vin, clk, outn, outp)


def test_comparator_trip_outside_ramp_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.comparator_trip(*comparator_ramp(0.05))


def test_comparator_trip_without_clock_fails():
    times, vin, clk, outp, outn = comparator_ramp(0.001)
    with pytest.raises(ch.CharacteriseError):
        ch.comparator_trip(times, vin, np.zeros_like(clk), outp, outn)


# Amplifier polynomial

def amplifier_points(gain, offset, c2, c3):
    inputs = np.array(ch.STAIRCASE_V)
    x = inputs - offset
    return inputs, gain * x + c2 * x ** 2 + c3 * x ** 3


def test_amplifier_polynomial_known_answer():
    gain, offset, c2, c3 = ch.amplifier_polynomial(*amplifier_points(8.3, 0.0021, -0.6, 17.0))
    assert gain == pytest.approx(8.3, rel=1e-6)
    assert offset == pytest.approx(0.0021, abs=1e-8)
    assert c2 == pytest.approx(-0.6, abs=1e-5)
    assert c3 == pytest.approx(17.0, rel=1e-5)


def test_amplifier_polynomial_offset_sign():
    _, positive, _, _ = ch.amplifier_polynomial(*amplifier_points(8.0, 0.003, 0.0, 0.0))
    _, negative, _, _ = ch.amplifier_polynomial(*amplifier_points(8.0, -0.003, 0.0, 0.0))
    assert positive == pytest.approx(0.003, abs=1e-9)
    assert negative == pytest.approx(-0.003, abs=1e-9)


def test_amplifier_polynomial_inverted_gain_fails():
    inputs, outputs = amplifier_points(8.0, 0.0, 0.0, 0.0)
    with pytest.raises(ch.CharacteriseError):
        ch.amplifier_polynomial(inputs, -outputs)


def test_amplifier_polynomial_needs_five_points():
    inputs, outputs = amplifier_points(8.0, 0.0, 0.0, 0.0)
    with pytest.raises(ch.CharacteriseError):
        ch.amplifier_polynomial(inputs[:4], outputs[:4])


# Header override and file reading

HEADER = """* tt
.param MC_MM_SWITCH=0
.temp 25
.param vdd=1.8
.param vrefp=1.35
"""


def test_corner_header_overrides_supply_and_temperature(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(HEADER)
    target = ch.corner_header(str(source), str(tmp_path / "corner.spice"), vdd=1.71, temp=0)
    text = open(target).read()
    assert ".param vdd=1.71\n" in text and ".temp 0\n" in text
    assert ".param vrefp=1.35" in text
    assert ch.header_value(target, r"^\.param\s+vdd\s*=\s*(\S+)") == pytest.approx(1.71)


def test_corner_header_keeps_corner_when_not_asked(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(HEADER)
    target = ch.corner_header(str(source), str(tmp_path / "corner.spice"))
    assert open(target).read() == HEADER


def test_corner_header_without_temperature_fails(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(HEADER.replace(".temp 25\n", ""))
    with pytest.raises(ch.CharacteriseError):
        ch.corner_header(str(source), str(tmp_path / "corner.spice"), temp=85)


def test_corner_header_missing_file_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError):
        ch.corner_header(str(tmp_path / "none.spice"), str(tmp_path / "corner.spice"), vdd=1.8)


def test_read_columns_rejects_garbled_and_missing(tmp_path):
    path = tmp_path / "block.txt"
    path.write_text("time a\n0 1\n1e-9 oops\n")
    with pytest.raises(ch.CharacteriseError):
        ch.read_columns(str(path), ["time", "a"])
    path.write_text("time b\n0 1\n1e-9 2\n")
    with pytest.raises(ch.CharacteriseError):
        ch.read_columns(str(path), ["time", "a"])
    with pytest.raises(ch.CharacteriseError):
        ch.read_columns(str(tmp_path / "none.txt"), ["time", "a"])


def test_read_columns_known_answer(tmp_path):
    path = tmp_path / "block.txt"
    path.write_text("time a\n0 1\n1e-9 2\n")
    wave = ch.read_columns(str(path), ["time", "a"])
    assert list(wave["a"]) == [1.0, 2.0]


# Timing

def test_timing_figures_known_answer():
    times = np.arange(0, 45 * NS, 0.01 * NS)

    def level(rise, fall=None):
        wave = smooth_step(times, rise, VDD)
        if fall is not None:
            wave -= smooth_step(times, fall, VDD)
        return wave

    wave = {"time": times,
            "v(ctrack)": level(1 * NS, ch.LOOP_SAMPLE_NS * NS),
            "v(cdone)": level(14 * NS),
            "v(bamp)": level(1.5 * NS),
            "v(fdone)": level(8.5 * NS),
            "v(bdone)": level(17.5 * NS),
            "v(gamp)": level(13 * NS, 27 * NS) + level(28 * NS),
            "v(gbdone)": level(19 * NS, 27.2 * NS)}
    figures = ch.timing_figures(wave, VDD)
    assert figures["coarse_ns"] == pytest.approx(8.0, abs=0.02)
    assert figures["backend_ns"] == pytest.approx(9.0, abs=0.02)
    assert figures["handover_wait_ns"] == pytest.approx(9.0, abs=0.02)
    assert figures["loop_amp_ns"] == pytest.approx(7.0, abs=0.02)


def test_timing_figures_without_coarse_done_fail():
    times = np.arange(0, 45 * NS, 0.01 * NS)
    wave = {name: np.zeros_like(times) for name in ch.TIMING_COLUMNS}
    wave["time"] = times
    with pytest.raises(ch.CharacteriseError):
        ch.timing_figures(wave, VDD)


def test_input_error_known_terms_in_either_order():
    # e(v) = 0.002 v + 0.004 v^2 at -0.75 and +0.75 V
    errors = {-0.75: -0.0015 + 0.00225, 0.75: 0.0015 + 0.00225}
    gain_error, c2 = ch.input_error(errors)
    assert gain_error == pytest.approx(0.002)
    assert c2 == pytest.approx(0.004)
    swapped = {-0.75: errors[0.75], 0.75: errors[-0.75]}
    assert ch.input_error(swapped)[0] == pytest.approx(-0.002)
    assert ch.input_error(swapped)[1] == pytest.approx(0.004)


def test_input_error_needs_two_symmetric_finite_points():
    with pytest.raises(ch.CharacteriseError):
        ch.input_error({0.75: 0.001})
    with pytest.raises(ch.CharacteriseError):
        ch.input_error({-0.5: 0.0, 0.75: 0.001})
    with pytest.raises(ch.CharacteriseError):
        ch.input_error({-0.75: float("nan"), 0.75: 0.001})


# Backend ramp

def test_backend_ramp_clock_fits_its_window():
    text, schedule = ch.block_deck("header.spice", "netlist.spice", VDD)
    line = next(line for line in text.splitlines() if line.startswith("Vbclk "))
    values = line[line.index("pwl(") + 4:line.rindex(")")].split()
    points = [(float(t.rstrip("n")), float(v)) for t, v in zip(values[::2], values[1::2])]
    rises = [t for (_, before), (t, after) in zip(points, points[1:]) if before == 0 and after > 0]
    assert len(rises) == ch.BACKEND_RAMP_DECISIONS
    assert rises[0] > schedule["backend_ramp_start"]
    assert rises[-1] + ch.BACKEND_RAMP_HIGH_NS < schedule["backend_ramp_stop"]


def test_block_deck_prints_times_to_fifteen_digits():
    text, _ = ch.block_deck("header.spice", "netlist.spice", VDD)
    assert "set numdgt=15" in text.splitlines()
