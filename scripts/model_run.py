"""Runs the behavioural model in Icarus on a list of samples and reads back its codes."""
import os
import subprocess

SOURCES = ["model/ardent_model.sv", "model/model_tb.sv", "rtl/output_logic.sv"]

# release of rst_n in ns; the synchroniser then gives the first sampling edge at 80 ns
RELEASE_NS = 2.0


class ModelError(Exception):
    pass


def compile_model(root, workdir):
    binary = os.path.join(workdir, "ardent_model.vvp")
    sources = [os.path.join(root, source) for source in SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                            capture_output=True, text=True)
    errors = [line for line in result.stderr.splitlines() if "sorry: constant selects" not in line]
    if result.returncode != 0 or not os.path.exists(binary):
        raise ModelError("iverilog failed:\n" + "\n".join(errors))
    return binary


def write_parameters(path, parameters):
    with open(path, "w") as out:
        out.write("# block parameters of the behavioural model\n")
        for name, value in parameters.items():
            out.write(f"{name} = {value:.9g}\n")


def run(root, workdir, parameters, samples, trim, seed, name="model", release_ns=RELEASE_NS):
    """samples: (differential input in V, test mode, forced coarse code) per sampling edge.
    Returns (code, valid, raw) per sample, read 2 ns after its second rising edge."""
    if not samples:
        raise ModelError("no samples to convert")
    if not 0 <= trim <= 1023:
        raise ModelError(f"trim {trim} outside 0 to 1023")
    binary = compile_model(root, workdir)
    parameter_path = os.path.join(workdir, f"{name}_parameters.txt")
    inputs = os.path.join(workdir, f"{name}_inputs.txt")
    outputs = os.path.join(workdir, f"{name}_outputs.txt")
    write_parameters(parameter_path, parameters)
    with open(inputs, "w") as out:
        for level, test_mode, forced in samples:
            out.write(f"{level:.9g} {int(bool(test_mode))} {int(forced)}\n")
    if os.path.exists(outputs):
        os.remove(outputs)

    command = ["vvp", "-n", binary, f"+params={parameter_path}", f"+seed={int(seed)}",
               f"+inputs={inputs}", f"+outputs={outputs}", f"+trim={int(trim)}", f"+release={release_ns}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    with open(os.path.join(workdir, f"{name}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"model run failed:\n{result.stdout}{result.stderr}")
    return read_outputs(outputs, len(samples))


def read_outputs(path, count):
    rows = {}
    try:
        with open(path) as source:
            for line in source:
                fields = line.split()
                if len(fields) != 4:
                    raise ModelError(f"{path}: unparsed line {line!r}")
                index, code, valid, raw = (int(field) for field in fields)
                rows[index] = (code, bool(valid), raw)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if sorted(rows) != list(range(count)):
        raise ModelError(f"{path}: {len(rows)} codes for {count} samples")
    return [rows[index] for index in range(count)]
