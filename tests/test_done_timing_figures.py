import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "done_timing_figures.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import done_timing_figures  # noqa: E402

STEP = 0.05e-9
PERIOD = 50e-9
HIGH = 42e-9
START = 1.5e-9
HEADER = "time v(amp) v(done) v(xcore.trd) v(xcore.gbp)"


def edge(time, at):
    return min(max((time - at) / 0.1e-9 + 0.5, 0.0), 1.0)


def write_run(path, delays, bias=None, vdd=1.8):
    """Handovers every 50 ns from 1.5 ns, amp high for 42 ns, done after each delay.

    delays[k] of None leaves that handover without a done; bias[k] is gbp during cycle k."""
    stop = START + PERIOD * (len(delays) - 1) + HIGH + 2e-9
    lines = [HEADER]
    for index in range(int(round(stop / STEP)) + 1):
        time = index * STEP
        amp = done = 0.0
        gbp = 0.5
        for cycle, delay in enumerate(delays):
            start = START + cycle * PERIOD
            up = edge(time, start) - edge(time, start + HIGH)
            amp = max(amp, up)
            if delay is not None:
                done = max(done, edge(time, start + delay) - edge(time, start + HIGH))
            if bias is not None and time >= start - 1e-9:
                gbp = bias[cycle]
        lines.append(f"{time:.6e} {vdd * amp:.6e} {vdd * done:.6e} {vdd * done:.6e} {gbp:.6e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def test_known_spread_shift_and_climb(tmp_path):
    write_run(tmp_path / "done_repeat.txt", [20e-9, 20.1e-9, 20.25e-9, 20.4e-9, 20.2e-9],
              bias=[0.500, 0.505, 0.510, 0.515, 0.520])
    write_run(tmp_path / "done_loaded.txt", [20.3e-9])
    result = done_timing_figures.figures(str(tmp_path))
    assert result["done_first_ns"] == pytest.approx(20.0, abs=0.01)
    assert result["done_spread_ns"] == pytest.approx(0.4, abs=0.01)
    assert result["done_load_shift_ns"] == pytest.approx(0.3, abs=0.01)
    assert result["gbp_climb_mv"] == pytest.approx(20.0, abs=0.1)


def test_spread_and_shift_either_order(tmp_path):
    # the latest done first and the earliest last, and a loaded done that comes earlier
    write_run(tmp_path / "done_repeat.txt", [21e-9, 20.6e-9, 20.4e-9, 20.2e-9, 20e-9],
              bias=[0.520, 0.515, 0.510, 0.505, 0.500])
    write_run(tmp_path / "done_loaded.txt", [20.5e-9])
    result = done_timing_figures.figures(str(tmp_path))
    assert result["done_spread_ns"] == pytest.approx(1.0, abs=0.01)
    assert result["done_load_shift_ns"] == pytest.approx(0.5, abs=0.01)
    assert result["gbp_climb_mv"] == pytest.approx(-20.0, abs=0.1)


def test_missing_done_fails(tmp_path):
    write_run(tmp_path / "done_repeat.txt", [20e-9, 20e-9, None, 20e-9, 20e-9])
    write_run(tmp_path / "done_loaded.txt", [20e-9])
    with pytest.raises(done_timing_figures.BenchDataError, match="handover 3"):
        done_timing_figures.figures(str(tmp_path))


def test_too_few_handovers_fails(tmp_path):
    write_run(tmp_path / "done_repeat.txt", [20e-9, 20e-9, 20e-9, 20e-9])
    write_run(tmp_path / "done_loaded.txt", [20e-9])
    with pytest.raises(done_timing_figures.BenchDataError, match="4 handovers"):
        done_timing_figures.figures(str(tmp_path))


def test_missing_and_garbled_files_fail(tmp_path):
    write_run(tmp_path / "done_repeat.txt", [20e-9] * 5)
    assert subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True).returncode == 1
    (tmp_path / "done_loaded.txt").write_text(HEADER + "\n0 0 0 0 0.5\n1e-9 x 0 0 0.5\n")
    run = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 1
    assert "not a number" in run.stderr


def test_prints_figures(tmp_path):
    write_run(tmp_path / "done_repeat.txt", [20e-9] * 5)
    write_run(tmp_path / "done_loaded.txt", [20.2e-9])
    run = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "done_spread_ns = 0.0000" in run.stdout
    assert "done_load_shift_ns = 0.2000" in run.stdout
