# ------------------------------------------------------------------------------
# measure.py    waveform measurements for the sram16x16 benches
# ------------------------------------------------------------------------------

import math

import numpy as np


class WaveError(ValueError):
    """A waveform that is missing, garbled, or does not hold what is measured."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_wave(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    if not header or header[0] != "time":
        raise WaveError(f"{path}: the first line is not a header that starts with time")
    if not rows:
        raise WaveError(f"{path}: no samples")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise WaveError(f"{path}: a line is not numbers, or lines differ in length") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise WaveError(f"{path}: {len(header)} names in the header but rows of another width")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a sample is not a finite number")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}")
    return {name: columns[name.lower()] for name in ["time", *names]}


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, values, level, direction):
    """Times at which values cross level, by linear interpolation. direction is rise or fall."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction is rise or fall, not {direction}")
    above = values > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def marker_window(time, marker, level):
    """From the first rise of a marker to its next fall."""
    rises = crossings(time, marker, level, "rise")
    if rises.size == 0:
        raise WaveError("the marker never rises")
    falls = crossings(time, marker, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise WaveError("the marker never falls after it rose")
    return float(rises[0]), float(falls[0])


def clock_window(time, clock, marker, level):
    """From the first rising clock edge after a marker rises to the first one after it falls. A marker
    launched on the falling edges that launch a run of accesses then spans exactly their cycles."""
    start, end = marker_window(time, marker, level)
    edges = crossings(time, clock, level, "rise")
    first, last = edges[edges >= start], edges[edges >= end]
    if last.size == 0:
        raise WaveError("no rising clock edge after the marker fell")
    return float(first[0]), float(last[0])


# ------------------------------------------------------------------------------
# Access time
# ------------------------------------------------------------------------------

def access_times(time, clock, outputs, level, window):
    """(output, edge, delay) from each rising clock edge in the window to each output's first crossing
    before the next rising clock edge."""
    start, end = window
    edges = crossings(time, clock, level, "rise")
    found = []
    for name, values in outputs.items():
        moves = {edge: crossings(time, values, level, edge) for edge in ("rise", "fall")}
        for number, clock_edge in enumerate(edges):
            if not start <= clock_edge < end:
                continue
            limit = edges[number + 1] if number + 1 < len(edges) else math.inf
            for edge, times in moves.items():
                after = times[(times > clock_edge) & (times < limit)]
                if after.size:
                    found.append((name, edge, float(after[0] - clock_edge)))
    return found


def worst_access(time, clock, outputs, level, window):
    """The longest access over every output and both edges. Each output must rise and fall in the window."""
    found = access_times(time, clock, outputs, level, window)
    for name in outputs:
        for edge in ("rise", "fall"):
            if not any(one[0] == name and one[1] == edge for one in found):
                raise WaveError(f"{name} never makes a {edge} edge in the window")
    return max(one[2] for one in found)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def average_power(time, current, vdd, window):
    """Average power drawn from a supply over the window. ngspice gives a source's current into its
    positive node, so a supply that delivers power shows a negative current."""
    start, end = window
    if not time[0] <= start < end <= time[-1]:
        raise WaveError(f"the window {start:.4g} s to {end:.4g} s is not inside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < end)], [end]))
    drawn = -np.interp(grid, time, current)
    charge = np.sum((drawn[1:] + drawn[:-1]) * np.diff(grid)) / 2
    return vdd * charge / (end - start)
