import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "overrange_figures.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import overrange_figures  # noqa: E402

VDD = 1.8
CLOCK_START = 4.5e-9
CLOCK_PERIOD = 2e-9
CLOCK_HIGH = 0.9e-9
DECISIONS = 100
RAMP_SPAN = 0.04


def edge(time, at, width=0.05e-9):
    return min(max((time - at) / width + 0.5, 0.0), 1.0)


def write(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_step(folder, step, start=0.0):
    """Trial 1 at 6 ns lowers the held differential plate by eight coarse steps."""
    rows = []
    for index in range(451):
        time = index * 20e-12
        rows.append([time, start - 8 * step * edge(time, 6.1e-9, 0.2e-9), VDD * edge(time, 6e-9)])
    write(folder / "overrange_step.txt", overrange_figures.STEP_COLUMNS, rows)


def write_comparator(folder, trip, rising=True, clock=VDD, flips_at=None):
    """A ramp across +-20 mV, one decision a clock, outp high above the trip point."""
    rows = []
    step = 10e-12
    stop = CLOCK_START + DECISIONS * CLOCK_PERIOD
    for index in range(int(round(stop / step)) + 1):
        time = index * step
        fraction = min(max((time - CLOCK_START) / (DECISIONS * CLOCK_PERIOD), 0.0), 1.0)
        vin = RAMP_SPAN * (fraction - 0.5) * (1 if rising else -1)
        cycle = int((time - CLOCK_START) // CLOCK_PERIOD) if time >= CLOCK_START else -1
        start = CLOCK_START + cycle * CLOCK_PERIOD
        level = edge(time, start) - edge(time, start + CLOCK_HIGH) if cycle >= 0 else 0.0
        sampled = RAMP_SPAN * (min(cycle * CLOCK_PERIOD / (DECISIONS * CLOCK_PERIOD), 1.0) - 0.5)
        sampled *= 1 if rising else -1
        decided = sampled > trip
        if flips_at is not None and cycle in flips_at:
            decided = not decided
        resolve = edge(time, start + 0.3e-9, 0.1e-9) if cycle >= 0 else 0.0
        outp = VDD * (1 - resolve * (not decided) * level)
        outn = VDD * (1 - resolve * decided * level)
        rows.append([time, vin, clock * level, outp, outn])
    write(folder / "overrange_comparator.txt", overrange_figures.COMPARATOR_COLUMNS, rows)


def write_amplifier(folder, gain, offset, inputs=(-0.03, -0.015, 0.0, 0.015, 0.03), done_delay=4e-9,
                    done=True):
    """Output gain * (vin - offset) reached at done, handover at 5.5 ns."""
    for number, vin in enumerate(inputs):
        rows = []
        for index in range(561):
            time = index * 50e-12
            amp = edge(time, 5.5e-9)
            settled = min(max((time - 5.5e-9) / done_delay, 0.0), 1.0)
            rows.append([time, vin, gain * (vin - offset) * settled, VDD * amp,
                         VDD * edge(time, 5.5e-9 + done_delay) if done else 0.0])
        write(folder / f"overrange_amplifier_{number}.txt", overrange_figures.AMPLIFIER_COLUMNS, rows)


def write_run(folder, step=0.05, trip=0.003, gain=8.0, offset=0.002, rising=True):
    write_step(folder, step)
    write_comparator(folder, trip, rising=rising)
    write_amplifier(folder, gain, offset)


def test_known_answer(tmp_path):
    write_run(tmp_path)
    result = overrange_figures.figures(str(tmp_path))
    assert result["coarse_step_mv"] == pytest.approx(50.0, abs=0.05)
    assert result["offset_coarse_mv"] == pytest.approx(3.0, abs=0.25)
    assert result["offset_amp_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["gain"] == pytest.approx(8.0, rel=1e-3)
    # 400/8 - 25 leaves 25 mV, and the residue lands 1 mV high at the amplifier
    assert result["overrange_high_mv"] == pytest.approx(24.0, abs=0.25)
    assert result["overrange_low_mv"] == pytest.approx(26.0, abs=0.25)


def test_offsets_of_opposite_sign_add(tmp_path):
    write_run(tmp_path, trip=-0.004, offset=0.005, gain=10.0)
    result = overrange_figures.figures(str(tmp_path))
    assert result["overrange_high_mv"] == pytest.approx(40 - 25 + 9, abs=0.25)
    assert result["overrange_low_mv"] == pytest.approx(40 - 25 - 9, abs=0.25)


def test_margins_follow_the_shift_either_way():
    assert overrange_figures.margins(8.0, 3.0, 1.0) == pytest.approx((23.0, 27.0))
    assert overrange_figures.margins(8.0, 1.0, 3.0) == pytest.approx((27.0, 23.0))


def test_trip_does_not_depend_on_ramp_direction(tmp_path):
    up = tmp_path / "up"
    down = tmp_path / "down"
    up.mkdir()
    down.mkdir()
    write_comparator(up, -0.0071, rising=True)
    write_comparator(down, -0.0071, rising=False)
    rising = overrange_figures.comparator_trip(str(up / "overrange_comparator.txt"))
    falling = overrange_figures.comparator_trip(str(down / "overrange_comparator.txt"))
    assert rising == pytest.approx(-0.0071, abs=0.25e-3)
    assert falling == pytest.approx(-0.0071, abs=0.25e-3)


def test_a_single_chatter_near_the_trip_is_tolerated(tmp_path):
    write_comparator(tmp_path, 0.0, flips_at={52})
    trip = overrange_figures.comparator_trip(str(tmp_path / "overrange_comparator.txt"))
    assert trip == pytest.approx(0.0, abs=0.65e-3)


def test_noisy_decisions_fail(tmp_path):
    write_comparator(tmp_path, 0.0, flips_at={10, 30, 70, 90})
    with pytest.raises(overrange_figures.BenchDataError, match="change sign"):
        overrange_figures.comparator_trip(str(tmp_path / "overrange_comparator.txt"))


def test_comparator_beyond_the_ramp_fails(tmp_path):
    write_comparator(tmp_path, 0.03)
    with pytest.raises(overrange_figures.BenchDataError, match="does not trip"):
        overrange_figures.comparator_trip(str(tmp_path / "overrange_comparator.txt"))


def test_inverted_decisions_fail(tmp_path):
    write_comparator(tmp_path, 0.0)
    path = tmp_path / "overrange_comparator.txt"
    lines = path.read_text().splitlines()
    swapped = [lines[0]]
    for line in lines[1:]:
        time, vin, clock, outp, outn = line.split()
        swapped.append(" ".join([time, vin, clock, outn, outp]))
    path.write_text("\n".join(swapped) + "\n")
    with pytest.raises(overrange_figures.BenchDataError, match="against the input"):
        overrange_figures.comparator_trip(str(path))


def test_silent_clock_fails(tmp_path):
    write_comparator(tmp_path, 0.0, clock=0.0)
    with pytest.raises(overrange_figures.BenchDataError, match="clock never rises"):
        overrange_figures.comparator_trip(str(tmp_path / "overrange_comparator.txt"))


def test_negative_gain_fails(tmp_path):
    write_amplifier(tmp_path, -8.0, 0.0)
    paths = sorted(str(path) for path in tmp_path.glob("overrange_amplifier_*.txt"))
    with pytest.raises(overrange_figures.BenchDataError, match="not positive"):
        overrange_figures.amplifier_line(paths)


def test_missing_done_fails(tmp_path):
    write_amplifier(tmp_path, 8.0, 0.0, done=False)
    paths = sorted(str(path) for path in tmp_path.glob("overrange_amplifier_*.txt"))
    with pytest.raises(overrange_figures.BenchDataError, match="done never rises"):
        overrange_figures.amplifier_line(paths)


def test_step_of_wrong_sign_fails(tmp_path):
    write_step(tmp_path, -0.05)
    with pytest.raises(overrange_figures.BenchDataError, match="did not lower"):
        overrange_figures.coarse_step(str(tmp_path / "overrange_step.txt"))


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)


def test_script_prints_every_figure(tmp_path):
    write_run(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["coarse_step_mv", "offset_coarse_mv", "offset_amp_mv", "gain",
                     "overrange_high_mv", "overrange_low_mv"]


def test_missing_comparator_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "overrange_comparator.txt").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "overrange_high_mv" not in result.stdout


def test_too_few_amplifier_points_fail(tmp_path):
    write_run(tmp_path)
    for number in range(2, 5):
        (tmp_path / f"overrange_amplifier_{number}.txt").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "at least" in result.stderr


def test_garbled_number_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "overrange_amplifier_2.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_wrong_columns_fail(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "overrange_step.txt"
    lines = path.read_text().splitlines()
    lines[0] = "time vin"
    path.write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "unexpected columns" in result.stderr


def test_no_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
