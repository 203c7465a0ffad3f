# ------------------------------------------------------------------------------
# test_pin_timing.py    known answers for the pin-timing bench
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import pin_timing  # noqa: E402
from measure import WaveError  # noqa: E402
from pin_timing import (PROBES, Search, base_seed, bisect, expectation, judge, pin_changes,  # noqa: E402
                        pin_figures, pwl, read_run, with_seed)
from write_margin import RunError  # noqa: E402

VDD = 1.08


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

def threshold_trial(thresholds, log=None):
    def trial(offsets):
        if log is not None:
            log.append(offsets)
        return [offset >= threshold for offset, threshold in zip(offsets, thresholds)]
    return trial


def test_bisection_lands_within_one_step_above_the_threshold():
    thresholds = [0.137e-9, -0.05e-9, 0.35e-9]
    results = bisect(threshold_trial(thresholds), [Search() for _ in thresholds])
    for result, threshold in zip(results, thresholds):
        assert threshold <= result < threshold + 10.1e-12


def test_bisection_runs_exactly_the_fixed_steps():
    log = []
    bisect(threshold_trial([0.2e-9], log), [Search()])
    assert len(log) == pin_timing.STEPS
    assert log[0] == [pytest.approx(0.5 * (pin_timing.LOW + pin_timing.HIGH))]
    assert (pin_timing.HIGH - pin_timing.LOW) / 2 ** pin_timing.STEPS <= 10.001e-12


def test_search_with_no_pass_is_infinite():
    results = bisect(threshold_trial([5e-9]), [Search()])
    assert results == [math.inf]


def test_search_with_no_fail_gives_its_smallest_pass():
    results = bisect(threshold_trial([-5e-9]), [Search()])
    assert results[0] == pytest.approx(pin_timing.LOW + 10e-12)


# ------------------------------------------------------------------------------
# Probes and judgement
# ------------------------------------------------------------------------------

def test_every_pin_is_probed_in_both_directions():
    directions = {"hold": set(), "setup": set()}
    for probe in PROBES:
        for pin in ("EN", "WE"):
            if probe.before[pin] != probe.after[pin]:
                directions[probe.kind].add((pin, "rise" if probe.after[pin] else "fall"))
        low = [probe.before["ADDR"] & 1, probe.after["ADDR"] & 1]
        if low[0] != low[1]:
            directions[probe.kind].add(("ADDR0", "rise" if low[1] else "fall"))
        rise = ~probe.before["DIN"] & probe.after["DIN"] & 0xFFFF
        fall = probe.before["DIN"] & ~probe.after["DIN"] & 0xFFFF
        if rise:
            directions[probe.kind].add(("DIN", "rise"))
        if fall:
            directions[probe.kind].add(("DIN", "fall"))
    for kind in directions:
        assert directions[kind] == {(pin, way) for pin in ("EN", "WE", "ADDR0", "DIN") for way in ("rise", "fall")}


def test_probes_use_rows_of_their_own():
    rows = [row for probe in PROBES for row in probe.memory]
    assert len(rows) == len(set(rows))
    for probe in PROBES:
        for state in (probe.before, probe.after):
            assert state["ADDR"] in probe.memory


def test_expected_runs_pass_and_each_wrong_outcome_fails():
    memory, reads = expectation(PROBES)
    assert judge(PROBES, memory, [read or 0 for read in reads]) == [True] * len(PROBES)

    # write_hold took the new data
    wrong = {**memory, 0: 0xFF00}
    assert judge(PROBES, wrong, [read or 0 for read in reads])[0] is False

    # read_hold read the other row
    dout = [read or 0 for read in reads]
    dout[1] = 0x3333
    assert judge(PROBES, memory, dout)[1] is False

    # idle_setup still wrote
    wrong = {**memory, 10: 0xE1E1}
    assert judge(PROBES, wrong, [read or 0 for read in reads])[5] is False


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_pin_changes_follow_the_offsets_past_the_mux():
    offsets = [0.1e-9] * len(PROBES)
    changes = pin_changes(PROBES, offsets, "EN")
    assert changes[0] == (0.0, 1)
    hold = pin_timing.FIRST_EDGE + 0.1e-9 + pin_timing.MUX_DELAY
    assert changes[1] == (pytest.approx(hold), 0)
    setup = pin_timing.edge_time(3) - 0.1e-9 + pin_timing.MUX_DELAY
    assert (pytest.approx(setup), 1) in changes


def test_pwl_times_increase():
    for pin in pin_timing.PINS:
        text = pwl(pin_changes(PROBES, [pin_timing.LOW] * 3 + [pin_timing.HIGH] * 3, pin))
        times = [float(word[:-1]) for word in text[4:-1].split()[::2]]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


# ------------------------------------------------------------------------------
# Figures and inputs
# ------------------------------------------------------------------------------

def test_figures_refer_to_the_clock_pin():
    results = [0.2e-9, 0.1e-9, 0.0, 0.05e-9, 0.3e-9, -0.1e-9]
    edges = [pin_timing.edge_time(index) + 80e-12 for index in range(len(PROBES))]
    hold, setup = pin_figures(PROBES, results, edges)
    assert hold == pytest.approx(120)
    assert setup == pytest.approx(380)


def test_seed_replaces_the_header_option():
    header = (CASES / "write_header_ss.spice").read_text()
    assert ".option seed=7 reltol" in with_seed(header, 7)
    assert with_seed("* empty\n", 3).endswith(".option seed=3\n")


def test_seed_from_environment():
    assert base_seed({}) == pin_timing.SEED
    assert base_seed({"SIGNOFF_SEED": "12"}) == 12
    with pytest.raises(RunError):
        base_seed({"SIGNOFF_SEED": "x"})


def test_wave_cut_short_is_an_error():
    with pytest.raises(WaveError):
        read_run(CASES / "pin_wave_short.txt", PROBES, VDD)


def test_garbled_wave_is_an_error():
    with pytest.raises(WaveError):
        read_run(CASES / "garbled_wave.txt", PROBES, VDD)
