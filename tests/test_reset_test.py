# ------------------------------------------------------------------------------
# test_reset_test.py    log parsing of the controller reset test
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from reset_test import RunError, figures, reset_test  # noqa: E402


def read(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_totals_of_a_known_log():
    found = figures(read("reset_log_unknowns.txt"))
    assert found == {"unknown_outputs": 15, "samples": 298, "releases": 4, "failed_calibrations": 1}


def test_clean_log_gives_zero():
    text = read("reset_log_unknowns.txt").replace("run 1: 12 unknown", "run 1: 0 unknown")
    text = text.replace("run 2: 3 unknown", "run 2: 0 unknown").replace("unknown_outputs = 15", "unknown_outputs = 0")
    assert figures(text)["unknown_outputs"] == 0


def test_total_that_disagrees_with_its_runs_fails():
    text = read("reset_log_unknowns.txt").replace("unknown_outputs = 15", "unknown_outputs = 0")
    with pytest.raises(RunError, match="add up"):
        figures(text)


def test_run_without_samples_fails():
    text = read("reset_log_unknowns.txt").replace("in 98 samples", "in 0 samples")
    text = text.replace("samples = 298", "samples = 200")
    with pytest.raises(RunError, match="sampled nothing"):
        figures(text)


# ------------------------------------------------------------------------------
# Broken logs and runs
# ------------------------------------------------------------------------------

def test_garbled_figure_fails():
    with pytest.raises(RunError, match="unread line"):
        figures(read("reset_log_garbled.txt"))


def test_truncated_log_fails():
    with pytest.raises(RunError, match="did not reach its end"):
        figures(read("reset_log_truncated.txt"))


def test_empty_log_fails():
    with pytest.raises(RunError):
        figures("")


def test_repeated_run_fails():
    text = read("reset_log_unknowns.txt")
    first = text.splitlines()[0]
    with pytest.raises(RunError, match="twice"):
        figures(first + "\n" + text)


def test_source_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(RunError, match="iverilog exited"):
        reset_test(tmp_path / "out", sources=(broken,))
