#!/usr/bin/env python3
"""Logic bench: the output logic's testbench around the behavioural model, and its reset test, in Icarus."""
import os
import re
import subprocess
import sys

MODEL_SOURCES = ["benches/logic_reference.sv", "rtl/output_logic.sv", "model/ardent_model.sv"]
BENCHES = {"bench": ("benches/logic_tb.sv", "failures"),
           "reset": ("benches/logic_reset_tb.sv", "reset_unknowns")}
SEED = 1
TIMEOUT_S = 600

# Ideal blocks, so that every expected code is exact. The testbench's
# reference uses the same steps.
IDEAL_PARAMETERS = {
    "coarse_step_1_v": 0.4, "coarse_step_2_v": 0.2, "coarse_step_3_v": 0.1,
    "coarse_step_4_v": 0.05, "coarse_step_5_v": 0.025, "coarse_step_6_v": 0.025,
    "backend_step_1_v": 0.2, "backend_step_2_v": 0.1, "backend_step_3_v": 0.05,
    "backend_step_4_v": 0.025, "backend_step_5_v": 0.0125, "backend_step_6_v": 0.00625,
    "amp_gain": 8.0, "amp_offset_v": 0.0, "amp_c2": 0.0, "amp_c3": 0.0,
    "coarse_offset_v": 0.0, "coarse_noise_v": 0.0, "backend_offset_v": 0.0,
    "backend_noise_v": 0.0, "input_noise_v": 0.0,
    "coarse_ns": 12.0, "amp_ns": 10.0, "backend_ns": 10.0, "handover_wait_ns": 5.0,
    "input_gain_error": 0.0, "input_c2": 0.0,
}


class BenchError(Exception):
    pass


def final_count(text, name):
    """The count that a testbench prints as its last line, 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"no output, expected '{name} = N' last")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[-1])
    if not match:
        raise BenchError(f"last line is {lines[-1]!r}, expected '{name} = N'")
    if sum(1 for line in lines if line.startswith(f"{name} =")) != 1:
        raise BenchError(f"'{name}' printed more than once")
    return int(match.group(1))


def write_parameters(path):
    with open(path, "w") as out:
        out.write("# ideal blocks for the logic bench\n")
        for name, value in IDEAL_PARAMETERS.items():
            out.write(f"{name} = {value:.9g}\n")


def compile_bench(root, workdir, name, source):
    binary = os.path.join(workdir, f"{name}.vvp")
    sources = [os.path.join(root, path) for path in MODEL_SOURCES + [source]]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True)
    with open(os.path.join(workdir, f"{name}_compile.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.exists(binary):
        raise BenchError(f"iverilog failed on {source}:\n{result.stderr.strip()[-2000:]}")
    return binary


def run_bench(workdir, name, binary, parameters):
    command = ["vvp", "-n", binary, f"+params={parameters}", f"+seed={SEED}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=workdir)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name} ran past {TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as log:
        log.write(output)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", output):
        raise BenchError(f"{name} failed (exit {result.returncode}):\n{output.strip()[-2000:]}")
    return result.stdout


def main():
    root = os.getcwd()
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir or not os.path.isdir(workdir):
        raise BenchError("SIGNOFF_DIR is not set to a folder")
    parameters = os.path.join(workdir, "ideal_parameters.txt")
    write_parameters(parameters)

    figures = {}
    for name, (source, figure) in BENCHES.items():
        binary = compile_bench(root, workdir, name, source)
        output = run_bench(workdir, name, binary, parameters)
        for line in output.splitlines():
            if line.startswith(("FAIL ", "UNKNOWN ")):
                print(line)
        figures[figure] = final_count(output, figure)

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
