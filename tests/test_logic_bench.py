import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    binary = tmp_path_factory.mktemp("reference") / "reference.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "benches/logic_reference.sv"),
                    str(ROOT / "tests/logic_reference_tb.sv")], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    rows = {"code": {}, "ideal": {}, "forced": {}}
    for line in result.stdout.splitlines():
        kind, *fields = line.split()
        if kind == "code":
            rows["code"][(fields[0], int(fields[1]))] = int(fields[2])
        elif kind == "ideal":
            rows["ideal"][int(fields[0])] = int(fields[1])
        elif kind == "forced":
            rows["forced"][int(fields[0])] = (int(fields[1]), int(fields[2]))
    return rows


def test_reference_code_known_answers(reference):
    # W = 30 at trim 384: a weight twice or half as large, or B - 32 with its sign
    # swapped, gives 495, 444 or 546 instead of 478
    known = {
        ("100000100000", 512): 512, ("100000111111", 512): 543, ("100000000000", 512): 480,
        ("000011100000", 512): 64, ("010000100000", 512): 256,
        ("100000000000", 384): 478, ("100000111111", 384): 545, ("100000000000", 0): 469,
        ("100000111111", 1023): 537, ("011111110000", 640): 527,
    }
    for key, code in known.items():
        assert reference["code"][key] == code, key


def test_reference_clips_both_ends(reference):
    assert reference["code"][("111111111111", 512)] == 1023
    assert reference["code"][("000000000000", 512)] == 0


def test_reference_ideal_converter_gives_every_code(reference):
    ideal = reference["ideal"]
    assert len(ideal) == 1104
    for code, got in ideal.items():
        assert got == min(max(code, 0), 1023), code


def test_reference_forced_pair_differs_by_the_weight(reference):
    # B(R = 16) - B(R = 17) is the weight W = 24 + trim/64 in backend LSB
    assert reference["forced"][512] == (48, 16)
    for trim, (high, low) in reference["forced"].items():
        assert high - low == round(24 + trim / 64), trim


def test_final_count_reads_the_last_line():
    assert logic.final_count("case a\nFAIL x\nfailures = 3\n", "failures") == 3
    assert logic.final_count("reset_unknowns = 0\n\n", "reset_unknowns") == 0


@pytest.mark.parametrize("text", [
    "",
    "case a\n",
    "failures = 0\ncase a\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = \n",
    "failures = 0\nfailures = 0\n",
    "reset_unknowns = 0\n",
])
def test_final_count_refuses_missing_or_garbled_output(text):
    with pytest.raises(logic.BenchError):
        logic.final_count(text, "failures")


def test_bench_fails_without_a_figure_when_the_logic_does_not_compile(tmp_path):
    for folder in ("benches", "rtl", "model"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    source = tmp_path / "rtl/output_logic.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    run = tmp_path / "run"
    run.mkdir()
    result = subprocess.run([sys.executable, "benches/logic.py"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(run)})
    assert result.returncode != 0
    assert "failures" not in result.stdout and "reset_unknowns" not in result.stdout


def test_bench_fails_without_its_folder(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "benches/logic.py"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert result.stdout == ""
