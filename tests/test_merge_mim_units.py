import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import merge_mim_units  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"


def netlist(units_a, units_b):
    lines = [".subckt core a b c vss", "X0 c a b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
    lines += [f"X{10 + i} a b {MIM} l=1 w=1" for i in range(units_a)]
    lines += [f"X{100 + i} c b {MIM} l=1 w=1" for i in range(units_b)]
    lines += [f"X200 a vss {MIM} l=2 w=2", "C0 a vss 1.5e-15", ".ends"]
    return lines


def test_units_on_the_same_plates_become_one_instance():
    merged = merge_mim_units.merge(netlist(5, 3))
    caps = [line for line in merged if MIM in line]
    assert caps == [f"X10 a b {MIM} l=1 w=1 m=5 mult=5", f"X100 c b {MIM} l=1 w=1 m=3 mult=3",
                    f"X200 a vss {MIM} l=2 w=2 m=1 mult=1"]


def test_plates_in_the_other_order_stay_apart():
    lines = [f"X1 a b {MIM} l=1 w=1", f"X2 b a {MIM} l=1 w=1", f"X3 a b {MIM} l=1 w=1"]
    assert merge_mim_units.merge(lines) == [f"X1 a b {MIM} l=1 w=1 m=2 mult=2", f"X2 b a {MIM} l=1 w=1 m=1 mult=1"]


def test_other_lines_are_kept():
    merged = merge_mim_units.merge(netlist(2, 2))
    assert "C0 a vss 1.5e-15" in merged
    assert "X0 c a b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15" in merged
    assert merged[0] == ".subckt core a b c vss" and merged[-1] == ".ends"


@pytest.mark.parametrize("line", [f"X1 a b {MIM} l=1 w=1 m=2", f"X1 a b c {MIM} l=1 w=1", f"X1 a {MIM} l=1 w=1"])
def test_garbled_capacitor_lines_fail(line):
    with pytest.raises(merge_mim_units.NetlistError):
        merge_mim_units.merge([line])


def test_missing_input_fails(tmp_path):
    script = os.path.join(ROOT, "scripts", "merge_mim_units.py")
    result = subprocess.run([sys.executable, script, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_netlist_without_capacitors_fails():
    with pytest.raises(merge_mim_units.NetlistError):
        merge_mim_units.merge([".subckt core a b", "X0 a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15", ".ends"])
