# ------------------------------------------------------------------------------
# test_controller_bench.py    parser of the controller bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from controller_bench import BenchError, parse_output  # noqa: E402

GOOD = """\
ladder 25.95 77.07 128.31 174.48 mV
case first pass at code 0           passed  code 1 pass 1 marches 1
case no passing code                FAILED  code 1 pass 0 marches 6; no CAL_DONE in 400 cycles
case cell fails last read           passed  code 2 pass 1 marches 2
summary cases 3 failures 1
"""


def test_parse_known_output():
    cases = parse_output(GOOD)
    assert [name for name, _, _ in cases] == ["first pass at code 0", "no passing code",
                                              "cell fails last read"]
    assert [passed for _, passed, _ in cases] == [True, False, True]
    assert "no CAL_DONE" in cases[1][2]


def test_missing_summary_fails():
    with pytest.raises(BenchError, match="summary"):
        parse_output(GOOD.replace("summary cases 3 failures 1\n", ""))


@pytest.mark.parametrize("bad", ["case first pass at code 0 maybe", "summary cases three failures 1"])
def test_garbled_line_fails(bad):
    with pytest.raises(BenchError, match="garbled"):
        parse_output(GOOD + bad + "\n")


@pytest.mark.parametrize("summary", ["summary cases 3 failures 0", "summary cases 4 failures 1"])
def test_summary_must_match_cases(summary):
    with pytest.raises(BenchError, match="summary says"):
        parse_output(GOOD.replace("summary cases 3 failures 1", summary))


def test_no_case_fails():
    with pytest.raises(BenchError):
        parse_output("summary cases 0 failures 0\n")
