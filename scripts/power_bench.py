#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power_bench.py    split-supply run of the core at code 1
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import WaveError  # noqa: E402
from power_split import SplitError, split_core, supply_port  # noqa: E402
from power_table import (ACCESSES, BITS, IDLE_CYCLES, PERIOD, STORED_ONES, TOTAL, branch, edge, figures,  # noqa: E402
                         problems, render, stop_time, tabulate)

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice" / "sram16x16_core.sp"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

EDGE = 50e-12
RESET_END = 1e-9
ROWS = 16
WAVE = "power_wave.txt"

# A 0 V source into each consumer stops the run at its initial timepoint
# (timestep too small), with or without uic and KLU. A 1 mohm resistor senses
# the current instead, and drops under 50 uV at the core's peak current.
SENSE_OHMS = 1e-3

LOG_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                       r"unable to open|no such command|is not a valid .* line|^undefined parameter|"
                       r"too (few|many) parameters for subcircuit|could not find a valid modelname")


class RunError(RuntimeError):
    """A simulation that failed or left no usable output."""


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def pwl(levels):
    """A PWL source from (time, level) pairs, the first at time 0, each change a 50 ps edge."""
    (start, level), points = levels[0], [(0.0, levels[0][1])]
    if start != 0:
        raise ValueError("the first level is the one at time 0")
    for time, new in levels[1:]:
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    return "pwl(" + " ".join(f"{time * 1e12:.0f}p {'{vdd}' if value else 0}" for time, value in points) + ")"


def launches():
    """Input levels of each access, set on the falling edge ahead of its cycle, then one idle cycle."""
    levels = []
    din = 1 if STORED_ONES else 0
    address = 0
    for index, (write, row, data) in enumerate(ACCESSES):
        if write:
            din = data
        address = row
        levels.append((edge(IDLE_CYCLES + index) - PERIOD / 2, 1, int(write), address, din))
    levels.append((edge(IDLE_CYCLES + len(ACCESSES)) - PERIOD / 2, 0, 0, address, din))
    return levels


def clock():
    levels = [(0, 0)]
    for cycle in range(IDLE_CYCLES + len(ACCESSES)):
        levels += [(edge(cycle), 1), (edge(cycle) + PERIOD / 2, 0)]
    return pwl(levels)


def deck(header, split, pdk_root, supplies):
    steps = launches()

    def source(pick, start=0):
        return pwl([(0, start), *((step[0], pick(step)) for step in steps)])

    lines = [
        "* split-supply run of the core at code 1",
        f'.include "{header}"',
        f'.include "{split}"',
        f'.include "{Path(pdk_root) / STDCELL}"',
        "",
        ".option method=trap reltol=1e-3 klu",
        "",
        "* supplies, one sense resistor into each consumer",
        "vcore  VSUP 0 {vdd}",
        "vdrv   VDRV 0 {vdd}",
        *(f"rp_{key:<10} VSUP {supply_port(key):<16} {SENSE_OHMS:g}" for key in supplies),
        "",
        "* clock, reset and pins through kit drivers on the bench supply",
        f"vclk   clk_src 0 {clock()}",
        "xclk   CLK clk_src VDRV 0 sg13g2_buf_4",
        f"vrst   rst_src 0 {pwl([(0, 1), (RESET_END, 0)])}",
        "xrst   RST rst_src VDRV 0 sg13g2_buf_1",
        f"ven    en_src 0 {source(lambda step: step[1])}",
        "xen    EN en_src VDRV 0 sg13g2_buf_1",
        f"vwe    we_src 0 {source(lambda step: step[2])}",
        "xwe    WE we_src VDRV 0 sg13g2_buf_1",
    ]
    for bit in range(4):
        lines += [f"vaddr{bit} addr{bit}_src 0 {source(lambda step, bit=bit: (step[3] >> bit) & 1)}",
                  f"xaddr{bit} ADDR{bit} addr{bit}_src VDRV 0 sg13g2_buf_1"]
    lines += [
        f"vdin   din_src 0 {source(lambda step: step[4], 1 if STORED_ONES else 0)}",
        *(f"xdin{bit} DIN{bit} din_src VDRV 0 sg13g2_buf_1" for bit in range(BITS)),
        "* code 1",
        "vcode0 code0_src 0 {vdd}",
        "xcode0 CODE0 code0_src VDRV 0 sg13g2_buf_1",
        "vcode1 code1_src 0 0",
        "xcode1 CODE1 code1_src VDRV 0 sg13g2_buf_1",
        "",
        "* core and DOUT loads, a kit inverter input and 20 fF each",
        "xcore CLK RST EN WE ADDR0 ADDR1 ADDR2 ADDR3",
        "+ " + " ".join(f"DIN{bit}" for bit in range(BITS)),
        "+ CODE0 CODE1",
        "+ " + " ".join(f"DOUT{bit}" for bit in range(BITS)),
        "+ " + " ".join(supply_port(key) for key in supplies) + " 0 sram16x16_core__split",
    ]
    for bit in range(BITS):
        lines += [f"xload{bit} sense{bit} DOUT{bit} VDRV 0 sg13g2_inv_1", f"cload{bit} DOUT{bit} 0 20f"]

    # Every cell starts with the word that the march leaves, so the operating
    # point solves no bistable node. Bitlines and RBL start precharged.
    q, qb = ("{vdd}", "0") if STORED_ONES else ("0", "{vdd}")
    lines += ["", "* stored data"]
    for column in range(BITS):
        for row in range(ROWS):
            cell = f"xcore.xcolumn{column}.xcell{row}"
            lines.append(f".ic v({cell}_q)={q} v({cell}_qb)={qb}")
    lines += ["", "* bitlines and the replica bitline precharged"]
    lines += [f".ic v(xcore.bl{column})={{vdd}} v(xcore.blb{column})={{vdd}}" for column in range(BITS)]
    lines.append(".ic v(xcore.xreplica.rbl)={vdd}")

    saved = " ".join([TOTAL, *(branch(key) for key in supplies), *(f"DOUT{bit}" for bit in range(BITS))])
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save CLK {saved}",
        # The core needs the 20 ps step cap under these settings.
        f"tran 20p {stop_time() * 1e9:.1f}n 0 20p uic",
        f"wrdata {WAVE} CLK {saved}",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def check_log(text):
    found = [line.strip() for line in text.split("\n") if LOG_ERROR.search(line)]
    if found:
        raise RunError(f"ngspice: {found[0][:200]}")


def simulate(folder, header, netlist, pdk_root):
    text, supplies = split_core(CORE, [netlist])
    split = folder / "power_core_split.sp"
    split.write_text(text + "\n")
    wave = folder / WAVE
    wave.unlink(missing_ok=True)
    sp = folder / "power.sp"
    sp.write_text(deck(header, split, pdk_root, supplies))
    log = folder / "power.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", sp.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=environment)
    check_log(log.read_text(errors="replace"))
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode}; see {log}")
    if not wave.is_file():
        raise RunError(f"ngspice wrote no {WAVE}; see {log}")
    return wave


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        pdk_root = os.environ["PDK_ROOT"]
        if not re.search(r"(?im)^\s*\.subckt\s+column\b", netlist.read_text()):
            raise RunError(f"{netlist} holds no .subckt column")
        wave = simulate(folder, header, netlist, pdk_root)
        result = tabulate(wave, vdd)
    except KeyError as error:
        print(f"error: power bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, ValueError, RunError, SplitError, WaveError) as error:
        print(f"error: power bench: {error}", file=sys.stderr)
        return 1
    print(render(result, f"Energy by block at {corner}, extracted column, code 1"))
    print()
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    found = problems(result)
    for problem in found:
        print(f"error: power bench: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
