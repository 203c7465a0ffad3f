# ------------------------------------------------------------------------------
# test_pin_rule.py    known answers for the pin-rule bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from pin_rule import HOLD, SETUP, check_edges, clock_deck, rule_offsets  # noqa: E402
from pin_timing import PROBES, deck, edge_time, pin_figures  # noqa: E402
from write_margin import RunError  # noqa: E402


@pytest.mark.parametrize("late", [0.0, 129.65e-12, 0.3e-9])
def test_offsets_put_every_probe_exactly_at_the_rule(late):
    offsets = rule_offsets(late)
    edges = [edge_time(index) + late for index in range(len(PROBES))]
    hold, setup = pin_figures(PROBES, offsets, edges)
    assert hold == pytest.approx(HOLD * 1e12)
    assert setup == pytest.approx(SETUP * 1e12)
    for probe, offset in zip(PROBES, offsets):
        if probe.kind == "hold":
            assert offset - late == pytest.approx(0.3e-9)
        else:
            assert offset + late == pytest.approx(0.5e-9)


def test_clock_deck_drives_clk_as_the_probe_deck():
    def clock_lines(text):
        return [line for line in text.splitlines() if line.split()[:1] in (["vclk"], ["xclk"], ["vrst"], ["xrst"])]

    probe = deck("header.spice", "cells.spice", "/pdk", "wave.txt", PROBES, rule_offsets(0.13e-9))
    clock = clock_deck("header.spice", "/pdk", "wave.txt")
    assert clock_lines(clock) == clock_lines(probe)
    assert len(clock_lines(clock)) == 4


def test_edges_off_the_clock_deck_stop_the_run():
    late = 129.6e-12
    edges = [edge_time(index) + late for index in range(len(PROBES))]
    check_edges("deck", edges, late + 1.5e-12)
    edges[3] += 3e-12
    with pytest.raises(RunError):
        check_edges("deck", edges, late)
