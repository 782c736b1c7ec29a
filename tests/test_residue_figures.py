import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "residue_figures.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import residue_figures  # noqa: E402

STEP = 0.05e-9
AMP_TIME = 1.5e-9


def write_run(path, vin, vout, done_delay, disturbance=0.0, stop=18e-9, vdd=1.8, trip_delay=None):
    """A waveform as wrdata writes it: amp at 1.5 ns, done after done_delay, the threshold trip just before."""
    done_time = AMP_TIME + done_delay
    trip_time = AMP_TIME + (done_delay - 0.1e-9 if trip_delay is None else trip_delay)
    lines = ["time vin vout v(amp) v(done) v(xcore.trd)"]
    count = int(round(stop / STEP))
    for index in range(count + 1):
        time = index * STEP
        amp = vdd * min(max((time - AMP_TIME) / 0.1e-9 + 0.5, 0.0), 1.0)
        done = vdd * min(max((time - done_time) / 0.1e-9 + 0.5, 0.0), 1.0)
        output = vout * min(max((time - AMP_TIME) / done_delay, 0.0), 1.0)
        trip = vdd * min(max((time - trip_time) / 0.1e-9 + 0.5, 0.0), 1.0)
        if time > 15e-9:
            output += disturbance
        lines.append(f"{time:.6e} {vin:.6e} {output:.6e} {amp:.6e} {done:.6e} {trip:.6e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_memory(path, first, second, offset=0.0, second_handover=True, vdd=1.8):
    """Two handovers in one run: amp at 1.5 and 26.5 ns, reset at 12 ns, done 4 ns after each."""
    lines = ["time vin vout v(amp) v(done) v(xcore.trd)"]

    def edge(time, at):
        return min(max((time - at) / 0.1e-9 + 0.5, 0.0), 1.0)

    for index in range(int(round(38e-9 / STEP)) + 1):
        time = index * STEP
        second_up = edge(time, 26.5e-9) if second_handover else 0.0
        amp = vdd * max(edge(time, 1.5e-9) - edge(time, 12e-9), second_up)
        done = vdd * max(edge(time, 5.5e-9) - edge(time, 12e-9), edge(time, 30.5e-9) if second_handover else 0.0)
        if time < 12e-9:
            output = offset + first * min(max((time - 1.5e-9) / 4e-9, 0.0), 1.0)
        elif time < 26.5e-9 or not second_handover:
            output = offset
        else:
            output = offset + second * min(max((time - 26.5e-9) / 4e-9, 0.0), 1.0)
        lines.append(f"{time:.6e} 0.0 {output:.6e} {amp:.6e} {done:.6e} {done:.6e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_memories(folder, first, second, common=0.0, second_handover=True):
    """The two memory runs: first residues of either sign, second outputs +-second plus a common part."""
    write_memory(folder / "residue_memory_0.txt", first, common + second, second_handover=second_handover)
    write_memory(folder / "residue_memory_1.txt", -first, common - second, second_handover=second_handover)


def write_sweep(folder, gain, curvature=0.0, delays=None, output_offset=0.0, trips=None):
    write_memories(folder, 0.32, 0.0)
    inputs = [-0.05 + 0.01 * index for index in range(11)]
    for index, vin in enumerate(inputs):
        delay = delays[index] if delays else 4e-9
        trip = trips[index] if trips else None
        vout = gain * vin + curvature * vin ** 3 + output_offset
        write_run(folder / f"residue_sweep_{index}.txt", vin, vout, delay, trip_delay=trip)
    return inputs


def test_gain_and_linearity(tmp_path):
    inputs = write_sweep(tmp_path, gain=8.0, curvature=20.0)
    write_run(tmp_path / "residue_hold_11.txt", 0.03, 0.24, 4e-9, disturbance=0.002)
    result = residue_figures.figures(str(tmp_path))

    outputs = [8.0 * x + 20.0 * x ** 3 for x in inputs]
    slope, offset = residue_figures.best_fit(inputs, outputs)
    worst = max(abs(y - slope * x - offset) for x, y in zip(inputs, outputs))
    assert result["gain"] == pytest.approx(slope, rel=1e-6)
    assert 8.0 < result["gain"] < 8.1
    assert result["inl_pct"] == pytest.approx(100 * worst / 0.8, rel=1e-3)
    assert result["done_ns"] == pytest.approx(4.0, abs=0.01)
    assert result["hold_disturbance_mv"] == pytest.approx(2.0, rel=1e-3)


def test_inverted_gain_keeps_its_sign(tmp_path):
    write_sweep(tmp_path, gain=-4.0)
    write_run(tmp_path / "residue_hold_11.txt", 0.03, -0.12, 4e-9)
    result = residue_figures.figures(str(tmp_path))
    assert result["gain"] == pytest.approx(-4.0, rel=1e-6)
    assert result["inl_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("slow_index", [0, 10])
def test_done_is_the_slowest_point(tmp_path, slow_index):
    delays = [3e-9] * 11
    delays[slow_index] = 5.5e-9
    write_sweep(tmp_path, gain=8.0, delays=delays)
    write_run(tmp_path / "residue_hold_11.txt", 0.03, 0.24, 3e-9)
    assert residue_figures.figures(str(tmp_path))["done_ns"] == pytest.approx(5.5, abs=0.01)


def test_threshold_sets_done(tmp_path):
    write_sweep(tmp_path, gain=8.0)
    write_run(tmp_path / "residue_hold_11.txt", 0.03, 0.24, 4e-9)
    assert residue_figures.figures(str(tmp_path))["done_by_timeout"] == 0


@pytest.mark.parametrize("late_index", [0, 10])
def test_a_late_trip_counts_as_timeout(tmp_path, late_index):
    trips = [3.9e-9] * 11
    trips[late_index] = 4.5e-9
    write_sweep(tmp_path, gain=8.0, trips=trips)
    write_run(tmp_path / "residue_hold_11.txt", 0.03, 0.24, 4e-9)
    assert residue_figures.figures(str(tmp_path))["done_by_timeout"] == 1


def test_a_missing_trip_counts_as_timeout(tmp_path):
    write_sweep(tmp_path, gain=8.0, trips=[30e-9] * 11)
    write_run(tmp_path / "residue_hold_11.txt", 0.03, 0.24, 4e-9)
    assert residue_figures.figures(str(tmp_path))["done_by_timeout"] == 11


@pytest.mark.parametrize("first, second", [(0.001, -0.003), (-0.003, 0.001)])
def test_hold_takes_the_largest_change(tmp_path, first, second):
    write_sweep(tmp_path, gain=8.0)
    write_run(tmp_path / "residue_hold_11.txt", 0.03, 0.24, 4e-9, disturbance=first)
    write_run(tmp_path / "residue_hold_12.txt", 0.03, 0.24, 4e-9, disturbance=second)
    assert residue_figures.figures(str(tmp_path))["hold_disturbance_mv"] == pytest.approx(3.0, rel=1e-3)


def test_prints_the_six_figures(tmp_path):
    write_sweep(tmp_path, gain=8.0)
    write_run(tmp_path / "residue_hold_11.txt", 0.03, 0.24, 4e-9, disturbance=0.001)
    run = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 0
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names == ["gain", "inl_pct", "done_ns", "done_by_timeout", "hold_disturbance_mv", "memory_pct",
                     "input_offset_mv"]
    assert float(run.stdout.splitlines()[0].split(" = ")[1]) == pytest.approx(8.0, rel=1e-4)


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)


def test_too_few_points_fail(tmp_path):
    for index in range(3):
        write_run(tmp_path / f"residue_sweep_{index}.txt", 0.01 * index, 0.08 * index, 4e-9)
    write_run(tmp_path / "residue_hold_11.txt", 0.03, 0.24, 4e-9)
    run = run_script(tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""


def test_missing_hold_run_fails(tmp_path):
    write_sweep(tmp_path, gain=8.0)
    assert run_script(tmp_path).returncode != 0


def test_missing_folder_fails(tmp_path):
    assert run_script(tmp_path / "absent").returncode != 0


def test_garbled_file_fails(tmp_path):
    write_sweep(tmp_path, gain=8.0)
    write_run(tmp_path / "residue_hold_11.txt", 0.03, 0.24, 4e-9)
    with open(tmp_path / "residue_sweep_4.txt", "a") as handle:
        handle.write("1.0e-8 0.0 nan? 1.8 1.8\n")
    run = run_script(tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""


def test_nan_fails(tmp_path):
    write_sweep(tmp_path, gain=8.0)
    write_run(tmp_path / "residue_hold_11.txt", 0.03, 0.24, 4e-9)
    with open(tmp_path / "residue_sweep_7.txt", "a") as handle:
        handle.write("1.9e-8 0.0 nan 1.8 1.8\n")
    assert run_script(tmp_path).returncode != 0


def test_wrong_columns_fail(tmp_path):
    write_sweep(tmp_path, gain=8.0)
    write_run(tmp_path / "residue_hold_11.txt", 0.03, 0.24, 4e-9)
    path = tmp_path / "residue_sweep_2.txt"
    text = path.read_text().replace("time vin vout", "time vout vin", 1)
    path.write_text(text)
    assert run_script(tmp_path).returncode != 0


def test_done_that_never_rises_fails(tmp_path):
    write_sweep(tmp_path, gain=8.0)
    write_run(tmp_path / "residue_hold_11.txt", 0.03, 0.24, 40e-9)
    assert run_script(tmp_path).returncode != 0


@pytest.mark.parametrize("second", [0.0064, -0.0064])
def test_memory_is_the_share_of_the_first_output(tmp_path, second):
    write_sweep(tmp_path, gain=8.0)
    write_run(tmp_path / "residue_hold_11.txt", 0.03, 0.24, 4e-9)
    write_memories(tmp_path, 0.32, second)
    assert residue_figures.figures(str(tmp_path))["memory_pct"] == pytest.approx(2.0, rel=1e-3)
    write_memories(tmp_path, 0.32, 2 * second)
    assert residue_figures.figures(str(tmp_path))["memory_pct"] == pytest.approx(4.0, rel=1e-3)


def test_memory_ignores_what_both_signs_leave_alike(tmp_path):
    write_memories(tmp_path, 0.32, 0.0, common=0.02)
    positive, negative = tmp_path / "residue_memory_0.txt", tmp_path / "residue_memory_1.txt"
    assert residue_figures.memory(str(positive), str(negative)) == pytest.approx(0.0, abs=1e-9)
    write_memories(tmp_path, 0.32, 0.0032, common=0.02)
    assert residue_figures.memory(str(positive), str(negative)) == pytest.approx(1.0, rel=1e-3)


def test_memory_runs_in_the_wrong_order_fail(tmp_path):
    write_memories(tmp_path, 0.32, 0.0032)
    positive, negative = tmp_path / "residue_memory_0.txt", tmp_path / "residue_memory_1.txt"
    with pytest.raises(residue_figures.BenchDataError):
        residue_figures.memory(str(negative), str(positive))


def test_missing_memory_run_fails(tmp_path):
    write_sweep(tmp_path, gain=8.0)
    write_run(tmp_path / "residue_hold_11.txt", 0.03, 0.24, 4e-9)
    os.remove(tmp_path / "residue_memory_1.txt")
    assert run_script(tmp_path).returncode != 0


def test_memory_without_a_second_handover_fails(tmp_path):
    write_sweep(tmp_path, gain=8.0)
    write_run(tmp_path / "residue_hold_11.txt", 0.03, 0.24, 4e-9)
    write_memories(tmp_path, 0.32, 0.0, second_handover=False)
    assert run_script(tmp_path).returncode != 0


@pytest.mark.parametrize("output_offset, expected_mv", [(0.04, 5.0), (-0.04, -5.0)])
def test_input_offset_is_the_output_offset_over_the_gain(tmp_path, output_offset, expected_mv):
    write_sweep(tmp_path, gain=8.0, output_offset=output_offset)
    write_run(tmp_path / "residue_hold_11.txt", 0.03, 0.24, 4e-9)
    result = residue_figures.figures(str(tmp_path))
    assert result["input_offset_mv"] == pytest.approx(expected_mv, rel=1e-3)
    write_sweep(tmp_path, gain=4.0, output_offset=output_offset)
    assert residue_figures.figures(str(tmp_path))["input_offset_mv"] == pytest.approx(2 * expected_mv, rel=1e-3)


import residue_drift  # noqa: E402
import residue_plateau  # noqa: E402


def plateau_wave(vin, gain, done_at=None, stop=30e-9, settle=2e-9):
    """Waveform columns as the plateau deck writes them: output settles to gain x vin."""
    times = [index * 0.1e-9 for index in range(int(round(stop / 0.1e-9)) + 1)]
    wave = {"time": times, "vin": [vin] * len(times), "vcmout": [0.9] * len(times)}
    wave["vout"] = [gain * vin * min(max((time - 1.5e-9) / settle, 0.0), 1.0) for time in times]
    if done_at is not None:
        wave["v(done)"] = [1.8 if time > done_at else 0.0 for time in times]
    return wave


def test_plateau_gain_curve_has_the_gain_and_sign():
    curve = residue_plateau.gain_curve(plateau_wave(0.01, 8.0), plateau_wave(-0.01, 8.0), [1, 5, 10])
    assert curve[0][1] == pytest.approx(4.0, rel=1e-3)
    assert curve[2][1] == pytest.approx(8.0, rel=1e-6)
    inverted = residue_plateau.gain_curve(plateau_wave(-0.01, 8.0), plateau_wave(0.01, 8.0), [10])
    assert inverted[0][1] == pytest.approx(8.0, rel=1e-6)
    assert residue_plateau.gain_curve(plateau_wave(0.01, -8.0), plateau_wave(-0.01, -8.0), [10])[0][1] < 0


def test_plateau_flatness_is_half_the_spread():
    positive, negative = plateau_wave(0.01, 8.0, settle=20e-9), plateau_wave(-0.01, 8.0, settle=20e-9)
    # the gain ramps from 4.0 at 10 ns to 6.0 at 15 ns after handover
    assert residue_plateau.flatness(positive, negative, 10, 15) == pytest.approx(20.0, rel=1e-3)
    assert residue_plateau.flatness(plateau_wave(0.01, 8.0), plateau_wave(-0.01, 8.0), 5, 15) == pytest.approx(0.0)


def test_plateau_cuts_both_trips():
    core = "XMxt y trd vss vss model w=1\nXMxo y to vss vss model w=1\nXMxa x amp y vss model w=1\n"
    cut = residue_plateau.cut_trips(core).splitlines()
    assert cut[0].split()[2] == "vss" and cut[1].split()[2] == "vss"
    assert cut[2].split()[2] == "amp"
    with pytest.raises(residue_plateau.PlateauError):
        residue_plateau.cut_trips("XMxt y trd vss vss model w=1\n")


def test_plateau_rejects_a_garbled_file(tmp_path):
    path = tmp_path / "plateau_0.txt"
    path.write_text("time vin vout vcmout\n0 0 0\n")
    with pytest.raises(residue_plateau.PlateauError):
        residue_plateau.read_columns(str(path))
    path.write_text("time vin vout vcmout\n0 0 0 x\n1 0 0 0\n")
    with pytest.raises(ValueError):
        residue_plateau.read_columns(str(path))


def test_drift_reads_each_output_after_its_own_done():
    # outputs settle within 2 ns, done at 5 and 8 ns, so both are read on the plateau
    positive = plateau_wave(0.01, 8.0, done_at=5e-9)
    negative = plateau_wave(-0.01, 8.0, done_at=8e-9)
    assert residue_drift.gain_at_done(positive, negative) == pytest.approx(8.0, rel=1e-6)
    early = plateau_wave(0.01, 8.0, done_at=2.45e-9)
    assert residue_drift.gain_at_done(early, negative) == pytest.approx(7.0, rel=1e-3)


def test_drift_without_done_fails():
    with pytest.raises(residue_plateau.PlateauError):
        residue_drift.gain_at_done(plateau_wave(0.01, 8.0, done_at=1.0), plateau_wave(-0.01, 8.0, done_at=5e-9))


@pytest.mark.parametrize("low, high", [(7.6, 8.2), (8.2, 7.6)])
def test_drift_takes_the_largest_departure(low, high):
    gains = {residue_drift.REFERENCE: 8.0, (1.71, 25): low, (1.89, 25): high, (1.8, 0): 8.0, (1.8, 85): 8.0}
    assert residue_drift.drift_pct(gains) == pytest.approx(5.0, rel=1e-6)
