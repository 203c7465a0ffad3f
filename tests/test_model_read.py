# ------------------------------------------------------------------------------
# test_model_read.py    Icarus test of the model's reads and writes
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from model_population import MODEL_SOURCES  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "model_params_typical.txt"


def test_model_reads_and_writes(tmp_path):
    binary = tmp_path / "tb_model_read.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES if "batt_controller" not in source]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources,
                    str(ROOT / "tests" / "rtl" / "tb_model_read.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={TYPICAL}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "failures 0", result.stdout
