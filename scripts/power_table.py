#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power_table.py    energy by block from the split-supply run
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import WaveError, read_wave  # noqa: E402
from power_split import CONSUMERS  # noqa: E402

# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------
# The accesses of the macro bench's alternating phase, launched on the rising
# edges after two idle cycles. Rows 0, 1, 14 and 15 start at 0xffff, as the
# march leaves them, so each read returns the complement of the read before.

PERIOD      = 5e-9
FIRST_EDGE  = 2.5e-9
IDLE_CYCLES = 2
ACCESSES = [
    # (write, row, data)
    (True,  14, 0),
    (True,  15, 1),
    (False, 14, 0),
    (True,  15, 0),
    (False, 1,  1),
    (True,  0,  0),
    (False, 15, 0),
    (True,  14, 1),
    (False, 14, 1),
]
STORED_ONES = True

# The clock stops low after the last access's cycle. Leakage is averaged over
# the second half of the stopped window, after the last precharge has settled.
LEAK_WINDOW = 20e-9
TOLERANCE   = 0.01
BITS        = 16
TOTAL       = "vcore#branch"


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def access_windows():
    return [(edge(IDLE_CYCLES + index), edge(IDLE_CYCLES + index + 1)) for index in range(len(ACCESSES))]


def leak_window():
    start = edge(IDLE_CYCLES + len(ACCESSES))
    return start + LEAK_WINDOW / 2, start + LEAK_WINDOW


def stop_time():
    return edge(IDLE_CYCLES + len(ACCESSES)) + LEAK_WINDOW


def branch(key):
    return f"@rp_{key}[i]"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def charge(time, current, window):
    start, end = window
    if not time[0] <= start < end <= time[-1]:
        raise WaveError(f"the window {start:.4g} s to {end:.4g} s is not inside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < end)], [end]))
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def read_words(wave, vdd):
    """DOUT just ahead of the edge that ends each read, as a word; None where a bit sits between the levels."""
    words = []
    for (write, _, data), (_, end) in zip(ACCESSES, access_windows()):
        if write:
            continue
        word = 0
        for bit in range(BITS):
            level = float(np.interp(end - 0.1e-9, wave["time"], wave[f"dout{bit}"]))
            if 0.25 * vdd < level < 0.75 * vdd:
                return words + [None]
            word |= (level > vdd / 2) << bit
        words.append(word)
    return words


def tabulate(path, vdd):
    """Energies in pJ by consumer for reads and writes, leakage in uW, and the one-supply figures."""
    keys = [key for key, _ in CONSUMERS]
    wave = read_wave(path, [TOTAL, *(branch(key) for key in keys), *(f"dout{bit}" for bit in range(BITS))])
    time = wave["time"]

    # The sense resistors run from the bench supply into the core, so their
    # current is positive when drawn. The supply's own is negative then.
    draws = {key: wave[branch(key)] for key in keys}
    draws["total"] = -wave[TOTAL]

    energy = {name: [] for name in draws}
    for window in access_windows():
        for name, current in draws.items():
            energy[name].append(vdd * charge(time, current, window) * 1e12)

    writes = [index for index, access in enumerate(ACCESSES) if access[0]]
    reads = [index for index, access in enumerate(ACCESSES) if not access[0]]
    start, end = leak_window()
    result = {
        "read": {name: float(np.mean([values[index] for index in reads])) for name, values in energy.items()},
        "write": {name: float(np.mean([values[index] for index in writes])) for name, values in energy.items()},
        "cycle": {name: float(np.mean(values)) for name, values in energy.items()},
        "leak": {name: vdd * charge(time, current, (start, end)) / (end - start) * 1e6
                 for name, current in draws.items()},
        "words": read_words(wave, vdd),
    }
    return result


def expected_words():
    stored = {row: 0xFFFF if STORED_ONES else 0 for row in range(16)}
    words = []
    for write, row, data in ACCESSES:
        if write:
            stored[row] = 0xFFFF if data else 0
        else:
            words.append(stored[row])
    return words


def problems(result):
    found = []
    if result["words"] != expected_words():
        got = " ".join("unknown" if word is None else f"0x{word:04x}" for word in result["words"])
        want = " ".join(f"0x{word:04x}" for word in expected_words())
        found.append(f"reads gave {got}, not {want}")
    for part in ("read", "write", "leak"):
        row = result[part]
        total = row["total"]
        split = sum(value for name, value in row.items() if name != "total")
        if total <= 0 or abs(split - total) > TOLERANCE * total:
            found.append(f"{part}: the split supplies sum to {split:.6g}, the one supply gives {total:.6g}")
    return found


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def render(result, title):
    lines = [title, "", f"{'Consumer':<48}{'Read (pJ)':>11}{'Write (pJ)':>12}{'Leakage (uW)':>14}"]
    lines.append("-" * len(lines[-1]))
    for key, label in CONSUMERS:
        lines.append(f"{label:<48}{result['read'][key]:>11.4f}{result['write'][key]:>12.4f}{result['leak'][key]:>14.4f}")
    lines.append("-" * len(lines[2]))
    split = {part: sum(value for name, value in result[part].items() if name != "total")
             for part in ("read", "write", "leak")}
    lines.append(f"{'Sum of the consumers':<48}{split['read']:>11.4f}{split['write']:>12.4f}{split['leak']:>14.4f}")
    lines.append(f"{'One supply':<48}{result['read']['total']:>11.4f}{result['write']['total']:>12.4f}"
                 f"{result['leak']['total']:>14.4f}")
    cycle = result["cycle"]["total"]
    lines += ["", f"Average over the {len(ACCESSES)} accesses: {cycle:.4f} pJ a cycle, "
              f"{cycle * 1e-12 / PERIOD * 1e3:.4f} mW at {1 / PERIOD / 1e6:.0f} MHz"]
    return "\n".join(lines)


def figures(result):
    values = {}
    for part in ("read", "write"):
        for name, value in result[part].items():
            values[f"{part}_pj_{name}"] = value
    for name, value in result["leak"].items():
        values[f"leak_uw_{name}"] = value
    values["cycle_pj"] = result["cycle"]["total"]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the energy by block of a split-supply run.")
    parser.add_argument("wave")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="Energy by block")
    args = parser.parse_args(argv)
    try:
        result = tabulate(args.wave, args.vdd)
    except WaveError as error:
        print(f"error: power table: {error}", file=sys.stderr)
        return 1
    print(render(result, args.title))
    found = problems(result)
    for problem in found:
        print(f"error: power table: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
