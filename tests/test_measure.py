# ------------------------------------------------------------------------------
# test_measure.py    known answers for the waveform measurements
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import macro_figures  # noqa: E402
from measure import (WaveError, access_times, average_power, clock_window, crossings,  # noqa: E402
                     marker_window, read_wave, worst_access)

VDD = 1.2
STEP = 1e-12
PERIOD = 5e-9


def ramp(time, start, low, high, edge=50e-12):
    """A straight edge from low to high that starts at start."""
    return low + (high - low) * np.clip((time - start) / edge, 0, 1)


def clock(time):
    phase = np.mod(time, PERIOD)
    return np.where(phase < PERIOD / 2, ramp(phase, 0, 0, VDD), VDD - ramp(phase, PERIOD / 2, 0, VDD))


def toggling(time, delays, first_edge=PERIOD):
    """An output that toggles once each cycle, delays[0] after the first rising clock edge, and so on."""
    values = np.zeros_like(time)
    level = 0.0
    for number, delay in enumerate(delays):
        start = first_edge + number * PERIOD + delay
        target = VDD - level
        values = np.where(time >= start, ramp(time, start, level, target), values)
        level = target
    return values


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_crossing_of_a_known_ramp():
    time = np.arange(0, 1e-9, STEP)
    values = ramp(time, 200e-12, 0, VDD, edge=100e-12)
    assert crossings(time, values, VDD / 2, "rise") == pytest.approx([250e-12], abs=1e-15)
    assert crossings(time, values, VDD / 2, "fall").size == 0


def test_falling_edge_is_not_a_rising_one():
    time = np.arange(0, 1e-9, STEP)
    values = VDD - ramp(time, 400e-12, 0, VDD, edge=100e-12)
    assert crossings(time, values, VDD / 2, "fall") == pytest.approx([450e-12], abs=1e-15)
    assert crossings(time, values, VDD / 2, "rise").size == 0


def test_marker_window():
    time = np.arange(0, 10e-9, STEP)
    marker = ramp(time, 2e-9, 0, VDD) - ramp(time, 7e-9, 0, VDD)
    start, end = marker_window(time, marker, VDD / 2)
    assert start == pytest.approx(2.025e-9, abs=2e-15)
    assert end == pytest.approx(7.025e-9, abs=2e-15)


def test_marker_that_never_rises_fails():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(WaveError):
        marker_window(time, np.zeros_like(time), VDD / 2)


def test_clock_window_spans_the_cycles_of_the_launch_edges():
    time = np.arange(0, 8 * PERIOD, STEP)
    marker = ramp(time, 1.5 * PERIOD + 100e-12, 0, VDD) - ramp(time, 4.5 * PERIOD + 100e-12, 0, VDD)
    start, end = clock_window(time, clock(time), marker, VDD / 2)
    assert start == pytest.approx(2 * PERIOD + 25e-12, abs=2e-15)
    assert end == pytest.approx(5 * PERIOD + 25e-12, abs=2e-15)


def test_clock_window_without_a_closing_edge_fails():
    time = np.arange(0, 4 * PERIOD, STEP)
    marker = ramp(time, 1.5 * PERIOD, 0, VDD) - ramp(time, 3.5 * PERIOD, 0, VDD)
    with pytest.raises(WaveError):
        clock_window(time, clock(time), marker, VDD / 2)


# ------------------------------------------------------------------------------
# Access time
# ------------------------------------------------------------------------------

def access_case(first, second):
    time = np.arange(0, 6 * PERIOD, STEP)
    outputs = {"dout0": toggling(time, first), "dout1": toggling(time, second)}
    return time, clock(time), outputs


@pytest.mark.parametrize("first, second", [
    ((1.2e-9, 1.5e-9, 1.1e-9, 1.0e-9), (0.9e-9, 2.1e-9, 1.3e-9, 1.0e-9)),
    ((0.9e-9, 2.1e-9, 1.3e-9, 1.0e-9), (1.2e-9, 1.5e-9, 1.1e-9, 1.0e-9)),
])
def test_worst_access_in_both_orders(first, second):
    time, clk, outputs = access_case(first, second)
    worst = worst_access(time, clk, outputs, VDD / 2, (0, 6 * PERIOD))
    # clock 50% is 25 ps after each edge starts, an output 50% 25 ps after its own
    assert worst == pytest.approx(2.1e-9, abs=2e-12)


def test_access_names_the_edge():
    time, clk, outputs = access_case((1.2e-9, 1.5e-9), (1.2e-9, 1.5e-9))
    found = access_times(time, clk, {"dout0": outputs["dout0"]}, VDD / 2, (0, 6 * PERIOD))
    assert [(edge, round(delay * 1e12)) for _, edge, delay in found] == [("rise", 1200), ("fall", 1500)]


def test_access_outside_the_window_is_left_out():
    time, clk, outputs = access_case((1.2e-9, 3.0e-9, 1.0e-9, 1.1e-9), (1.2e-9, 3.0e-9, 1.0e-9, 1.1e-9))
    worst = worst_access(time, clk, outputs, VDD / 2, (2.5 * PERIOD, 6 * PERIOD))
    assert worst == pytest.approx(1.1e-9, abs=2e-12)


def test_output_that_never_falls_fails():
    time = np.arange(0, 4 * PERIOD, STEP)
    outputs = {"dout0": toggling(time, (1.0e-9,))}
    with pytest.raises(WaveError):
        worst_access(time, clock(time), outputs, VDD / 2, (0, 4 * PERIOD))


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_of_a_constant_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -250e-6)
    assert average_power(time, current, VDD, (2e-9, 8e-9)) == pytest.approx(0.3e-3, rel=1e-9)


def test_power_of_a_pulse_over_part_of_the_window():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time >= 4e-9) & (time < 5e-9), -1e-3, 0.0)
    # 1 mA for 1 ns of a 5 ns window at 1.2 V
    assert average_power(time, current, VDD, (2e-9, 7e-9)) == pytest.approx(0.24e-3, rel=2e-3)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(WaveError):
        average_power(time, np.zeros_like(time), VDD, (5e-9, 12e-9))


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write_wave(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in rows:
            handle.write(" " + "  ".join(f"{value:.8e}" for value in row) + "\n")


def macro_wave(path, last_launch=10.5):
    """A phase marker from the launch edge at 1.5 periods to last_launch, every output toggling on every
    rising edge, and 1 mA drawn for 1 ns late in each cycle of the phase."""
    time = np.arange(0, 17 * PERIOD, 2 * STEP)
    columns = {"time": time, "clk": clock(time)}
    columns["phase"] = ramp(time, 1.5 * PERIOD + 100e-12, 0, VDD) - ramp(time, last_launch * PERIOD + 100e-12, 0, VDD)
    current = np.zeros_like(time)
    for edge in range(2, round(last_launch + 0.5)):
        start = edge * PERIOD + 3e-9
        current -= ramp(time, start, 0, 1e-3) - ramp(time, start + 1e-9, 0, 1e-3)
    columns["vcore#branch"] = current
    for bit in range(16):
        # edges 1 and 11 lie outside the phase and are slower than any inside it
        delays = [3.0e-9] + [1.0e-9] * 9 + [3.0e-9, 0.5e-9]
        delays[7] = 1.0e-9 + 0.05e-9 * bit
        columns[f"dout{bit}"] = toggling(time, delays)
    write_wave(path, columns)


def test_macro_figures_known_answer(tmp_path):
    macro_wave(tmp_path / "macro_wave.txt")
    values = macro_figures.figures(tmp_path / "macro_wave.txt", VDD)
    assert values["access_ns"] == pytest.approx(1.75, abs=0.004)
    # 9 pulses of 1 pC in 9 cycles of 5 ns at 1.2 V
    assert values["power_mw"] == pytest.approx(0.24, rel=1e-3)


def test_macro_figures_phase_of_the_wrong_length_fails(tmp_path):
    macro_wave(tmp_path / "macro_wave.txt", last_launch=11.5)
    with pytest.raises(WaveError):
        macro_figures.figures(tmp_path / "macro_wave.txt", VDD)


def test_macro_figures_phase_that_never_ends_fails(tmp_path):
    macro_wave(tmp_path / "macro_wave.txt", last_launch=30)
    with pytest.raises(WaveError):
        macro_figures.figures(tmp_path / "macro_wave.txt", VDD)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(WaveError):
        read_wave(tmp_path / "absent.txt", ["clk"])


def test_garbled_wave_fails():
    with pytest.raises(WaveError):
        read_wave(ROOT / "tests" / "cases" / "garbled_wave.txt", ["clk"])


def test_missing_column_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_wave(tmp_path / "wave.txt", {"time": time, "clk": time})
    with pytest.raises(WaveError):
        read_wave(tmp_path / "wave.txt", ["clk", "phase"])
