#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# macro_figures.py    access time and power of the macro bench
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import WaveError, average_power, clock_window, crossings, read_wave, worst_access  # noqa: E402

BITS     = 16
ACCESSES = 9


def figures(path, vdd):
    outputs = [f"dout{bit}" for bit in range(BITS)]
    wave = read_wave(path, ["clk", "phase", "vcore#branch", *outputs])
    level = vdd / 2
    window = clock_window(wave["time"], wave["clk"], wave["phase"], level)
    edges = crossings(wave["time"], wave["clk"], level, "rise")
    cycles = np.count_nonzero((edges >= window[0]) & (edges < window[1]))
    if cycles != ACCESSES:
        raise WaveError(f"the alternating phase spans {cycles} cycles, not {ACCESSES}")
    access = worst_access(wave["time"], wave["clk"], {name: wave[name] for name in outputs}, level, window)
    power = average_power(wave["time"], wave["vcore#branch"], vdd, window)
    return {"access_ns": access * 1e9, "power_mw": power * 1e3}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        values = figures(folder / "macro_wave.txt", vdd)
    except (KeyError, ValueError) as error:
        print(f"error: macro figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
