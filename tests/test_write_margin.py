# ------------------------------------------------------------------------------
# test_write_margin.py    known answers for the write-margin bench
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import write_margin  # noqa: E402
from measure import WaveError  # noqa: E402
from write_margin import (Flip, RunError, at_temperature, check_log, figures, flip, flips,  # noqa: E402
                          lower_margin, pulses, pwl, with_mismatch)

VDD = 1.08
STEP = 1e-12
EDGE = 50e-12


def ramp(time, start, low, high, edge=EDGE):
    return low + (high - low) * np.clip((time - start) / edge, 0, 1)


def wordline(time, starts, width):
    """Pulses that start rising at each of starts and start falling width later. 50% is 25 ps into each edge."""
    values = np.zeros_like(time)
    for start in starts:
        values += ramp(time, start, 0, VDD) - ramp(time, start + width, 0, VDD)
    return values


def cell(time, moves, start_high=False):
    """q and qb of a cell whose nodes swap along 200 ps ramps at each of moves, crossing 100 ps into each."""
    q = np.full_like(time, VDD if start_high else 0.0)
    high = start_high
    for start in moves:
        q = np.where(time >= start, ramp(time, start, VDD if high else 0, 0 if high else VDD, 200e-12), q)
        high = not high
    return q, VDD - q


# ------------------------------------------------------------------------------
# One flip
# ------------------------------------------------------------------------------

def test_flip_of_a_known_write():
    time = np.arange(0, 5e-9, STEP)
    q, qb = cell(time, [1.3e-9])
    (rise, fall), = pulses(time, wordline(time, [1.0e-9], 2.0e-9), VDD / 2)
    assert rise == pytest.approx(1.025e-9, abs=1e-15)
    assert fall == pytest.approx(3.025e-9, abs=1e-15)
    flip_time, margin = flip(time, q, qb, rise, fall, time[-1], "rise")
    assert flip_time == pytest.approx(375e-12, abs=1e-13)
    assert margin == pytest.approx(1625e-12, abs=1e-13)


def test_flip_towards_zero():
    time = np.arange(0, 5e-9, STEP)
    q, qb = cell(time, [1.6e-9], start_high=True)
    flip_time, margin = flip(time, q, qb, 1.025e-9, 3.025e-9, time[-1], "fall")
    assert flip_time == pytest.approx(675e-12, abs=1e-13)
    assert margin == pytest.approx(1325e-12, abs=1e-13)


def test_flip_after_the_wordline_is_a_failure_with_negative_margin():
    time = np.arange(0, 5e-9, STEP)
    q, qb = cell(time, [3.0e-9])
    flip_time, margin = flip(time, q, qb, 1.025e-9, 3.025e-9, time[-1], "rise")
    assert margin == pytest.approx(-75e-12, abs=1e-13)
    assert Flip(0, 0, flip_time, margin).failed


def test_cell_that_never_flips():
    time = np.arange(0, 5e-9, STEP)
    q, qb = cell(time, [])
    flip_time, margin = flip(time, q, qb, 1.025e-9, 3.025e-9, time[-1], "rise")
    assert math.isnan(flip_time) and margin == -math.inf
    assert Flip(0, 0, flip_time, margin).failed


def test_cell_that_flips_back_has_not_been_written():
    time = np.arange(0, 5e-9, STEP)
    q, qb = cell(time, [1.3e-9, 3.2e-9])
    assert flip(time, q, qb, 1.025e-9, 3.025e-9, time[-1], "rise")[1] == -math.inf


def test_last_crossing_counts():
    # the cell crosses, falls back and crosses for good 400 ps later
    time = np.arange(0, 5e-9, STEP)
    q, qb = cell(time, [1.3e-9, 1.5e-9, 1.7e-9])
    flip_time, margin = flip(time, q, qb, 1.025e-9, 3.025e-9, time[-1], "rise")
    assert flip_time == pytest.approx(775e-12, abs=1e-13)


def test_cell_already_holding_the_value_is_no_flip():
    time = np.arange(0, 5e-9, STEP)
    q, qb = cell(time, [], start_high=True)
    assert flip(time, q, qb, 1.025e-9, 3.025e-9, time[-1], "rise") is None


def test_wordline_that_never_falls_fails():
    time = np.arange(0, 3e-9, STEP)
    with pytest.raises(WaveError):
        pulses(time, ramp(time, 1e-9, 0, VDD), VDD / 2)


# ------------------------------------------------------------------------------
# Whole row
# ------------------------------------------------------------------------------

def row_wave(delays, starts=(5.0e-9, 10.0e-9), width=2.0e-9):
    """Row 15 written up at the first pulse and down at the second. delays[column] is the time from each
    pulse's start to the start of that column's 200 ps swap."""
    time = np.arange(0, 15e-9, 2 * STEP)
    wave = {"time": time, write_margin.WORDLINE: wordline(time, starts, width),
            write_margin.ISOLATE: np.full_like(time, VDD)}
    for column, delay in enumerate(delays):
        q, qb = cell(time, [start + delay for start in starts])
        wave[write_margin.node(column, "q")] = q
        wave[write_margin.node(column, "qb")] = qb
    return wave


def test_row_known_answer():
    delays = [300e-12 + 10e-12 * column for column in range(16)]
    events = flips(row_wave(delays), VDD)
    assert len(events) == 32
    # crossing 100 ps into the swap, wordline 50% 25 ps into its edge
    assert [round(event.flip * 1e12) for event in events[:16]] == [375 + 10 * column for column in range(16)]
    assert [round(event.margin * 1e12) for event in events[16:]] == [1625 - 10 * column for column in range(16)]
    values = figures(events)
    assert values["flip_mean_ps"] == pytest.approx(450, abs=0.5)
    assert values["flip_sigma_ps"] == pytest.approx(np.std(np.tile(np.arange(16) * 10, 2), ddof=1), abs=0.01)
    assert values["write_margin_min_ps"] == pytest.approx(1475, abs=0.5)
    assert values["failed_writes"] == 0


def test_row_with_a_late_cell():
    delays = [300e-12] * 16
    delays[7] = 1950e-12
    values = figures(flips(row_wave(delays), VDD))
    assert values["failed_writes"] == 2
    assert values["write_margin_min_ps"] == pytest.approx(-25, abs=0.5)


def test_extra_wordline_pulse_fails():
    with pytest.raises(WaveError):
        flips(row_wave([300e-12] * 16, starts=(5e-9, 10e-9, 12.5e-9), width=1e-9), VDD)


def test_write_with_the_amplifier_connected_fails():
    wave = row_wave([300e-12] * 16)
    wave[write_margin.ISOLATE] = np.where(wave["time"] > 11e-9, 0.0, VDD)
    with pytest.raises(WaveError):
        flips(wave, VDD)


def write_wave(path, wave):
    names = list(wave)
    rows = np.column_stack([wave[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in rows:
            handle.write(" " + "  ".join(f"{value:.8e}" for value in row) + "\n")


def test_row_from_a_file(tmp_path):
    write_wave(tmp_path / "write_wave.txt", row_wave([300e-12] * 16))
    events = write_margin.read_flips(tmp_path / "write_wave.txt", VDD)
    assert len(events) == 32 and round(events[0].flip * 1e12) == 375


def test_run_cut_short_fails(tmp_path):
    wave = row_wave([300e-12] * 16)
    keep = wave["time"] < 14e-9
    write_wave(tmp_path / "write_wave.txt", {name: values[keep] for name, values in wave.items()})
    with pytest.raises(WaveError):
        write_margin.read_flips(tmp_path / "write_wave.txt", VDD)


def test_garbled_wave_fails():
    with pytest.raises(WaveError):
        write_margin.read_flips(CASES / "write_wave_garbled.txt", VDD)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(WaveError):
        write_margin.read_flips(tmp_path / "absent.txt", VDD)


def test_wordline_that_never_rises_fails():
    wave = row_wave([300e-12] * 16)
    wave[write_margin.WORDLINE] = np.zeros_like(wave["time"])
    with pytest.raises(WaveError):
        flips(wave, VDD)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def events(margins, flip_time=500e-12):
    return [Flip(column, 0, flip_time, margin) for column, margin in enumerate(margins)]


@pytest.mark.parametrize("margins", [(1000e-12, 1200e-12), (1200e-12, 1000e-12)])
def test_margin_figures_in_both_orders(margins):
    values = figures(events(margins))
    assert values["write_margin_ps"] == pytest.approx(1100 - 4.5 * 200 / math.sqrt(2), abs=0.01)
    assert values["write_margin_min_ps"] == pytest.approx(1000, abs=0.01)
    assert values["flip_mean_ps"] == pytest.approx(500, abs=0.01)


def test_cell_that_never_flipped_leaves_no_margin():
    values = figures(events([1000e-12, 1200e-12, -math.inf]), "_cold")
    assert values["write_margin_ps_cold"] == -math.inf
    assert values["write_margin_min_ps_cold"] == -math.inf
    assert values["failed_writes_cold"] == 1


def test_too_few_flips_fail():
    with pytest.raises(WaveError):
        figures(events([1000e-12, -math.inf, -math.inf]))


@pytest.mark.parametrize("hot, cold", [(300.0, -40.0), (-40.0, 300.0)])
def test_lower_margin_in_both_orders(hot, cold):
    values = lower_margin({"write_margin_ps_hot": hot, "write_margin_ps_cold": cold})
    assert values["write_margin_ps"] == -40.0
    assert values["write_margin_ps_cold"] == cold
    assert values["write_margin_ps_hot"] == hot


# ------------------------------------------------------------------------------
# Header, deck and log
# ------------------------------------------------------------------------------

def test_header_switched_to_mismatch():
    text = with_mismatch((CASES / "write_header_ss.spice").read_text())
    assert text.count("mos_ss_mismatch\n") == 2
    assert "res_wcs\n" in text and "dio_ss\n" in text
    assert with_mismatch(text) == text


def test_header_without_mos_section_fails():
    with pytest.raises(RunError):
        with_mismatch((CASES / "write_header_nomos.spice").read_text())


def test_cold_header():
    text = at_temperature((CASES / "write_header_ss.spice").read_text(), -20)
    assert ".temp -20\n" in text and ".temp 100" not in text
    with pytest.raises(RunError):
        at_temperature((CASES / "write_header_nomos.spice").read_text(), -20)


def test_pwl_edges():
    assert pwl([(0, 1), (2.5e-9, 0)]) == "pwl(0p {vdd} 2500p {vdd} 2550p 0)"
    with pytest.raises(ValueError):
        pwl([(1e-9, 1)])


def test_deck_includes_the_cells_ahead_of_the_core(tmp_path):
    text = write_margin.deck(tmp_path / "header.spice", tmp_path / "cells.spice", "/pdk", "wave.txt")
    assert text.index("cells.spice") < text.index("sram16x16_core.sp")
    assert text.count(".ic v(xcore.xcolumn") == 256
    assert ".ic v(xcore.xcolumn3.xcell15_q)=0 v(xcore.xcolumn3.xcell15_qb)={vdd}" in text
    assert ".ic v(xcore.xcolumn3.xcell14_q)={vdd} v(xcore.xcolumn3.xcell14_qb)=0" in text


def test_log_with_an_error_fails():
    with pytest.raises(RunError):
        check_log((CASES / "write_log_error.txt").read_text())


def test_clean_log_passes():
    check_log((CASES / "write_log_clean.txt").read_text())


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert write_margin.main() == 1
    assert "=" not in capsys.readouterr().out


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "write_header_ss.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    assert write_margin.main() == 1
    assert capsys.readouterr().out == ""
