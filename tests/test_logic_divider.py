import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_divider_is_exact_and_ready_for_the_first_read(tmp_path):
    binary = tmp_path / "divider_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/divider_tb.sv"),
                    str(ROOT / "rtl/output_logic.sv")], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    found = re.findall(r"^divider_failures = (\d+)$", result.stdout, re.M)
    assert found == ["0"], result.stdout[-2000:]
