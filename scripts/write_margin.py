#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# write_margin.py    flip time and write margin of row 15
# ------------------------------------------------------------------------------

import math
import os
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import WaveError, crossings, read_wave  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice" / "sram16x16_core.sp"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

BITS = 16
ROW = 15
PERIOD = 5e-9
EDGE = 50e-12
COLD = -20
HOT = 100
SIGMAS = 4.5
WORDLINE = f"xcore.wl{ROW}"
ISOLATE = "xcore.wr_iso"

# row 15 starts at 0, is written with ones and then with zeros again
WRITES = ("rise", "fall")


class RunError(RuntimeError):
    """A simulation that failed or left no usable output."""


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

MOS_SECTION = re.compile(r"(?m)^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+mos_[a-z]+?)(_mismatch)?[ \t]*$")
TEMP_LINE = re.compile(r"(?m)^\.temp\s+\S+[ \t]*$")


def with_mismatch(header):
    """The header with the kit's MOS sections switched to their mismatch variants."""
    if not re.search(r"(?m)^\.lib\s+\S*cornerMOSlv\.lib\s+mos_", header):
        raise RunError("the header loads no sg13_lv MOS section")
    return MOS_SECTION.sub(lambda match: match[1] + "_mismatch", header)


def at_temperature(header, temp):
    if len(TEMP_LINE.findall(header)) != 1:
        raise RunError("the header does not hold exactly one .temp line")
    return TEMP_LINE.sub(f".temp {temp:g}", header)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pwl(levels):
    """A PWL source from (time, level) pairs, the first at time 0, each change a 50 ps edge."""
    (start, level), points = levels[0], []
    if start != 0:
        raise ValueError("the first level is the one at time 0")
    points.append((0.0, level))
    for time, new in levels[1:]:
        points += [(time, level), (time + EDGE, new)]
        level = new
    return "pwl(" + " ".join(f"{time * 1e12:.0f}p {'{vdd}' if value else 0}" for time, value in points) + ")"


def deck(header, netlist, pdk_root, wave):
    fall = [PERIOD / 2 + cycle * PERIOD for cycle in range(3)]
    lines = [
        f"* write margin of row {ROW}",
        f'.include "{header}"',
        # The cells under test come first: ngspice keeps the first definition of a subcircuit and ignores
        # the copy that the core includes.
        f'.include "{netlist}"',
        f'.include "{CORE}"',
        f'.include "{Path(pdk_root) / STDCELL}"',
        "",
        "* supplies",
        "VSUP   VSUP 0 {vdd}",
        "VDRV   VDRV 0 {vdd}",
        "",
        "* clock, reset and controls through kit drivers on the bench supply",
        f"vclk   clk_src 0 pulse(0 {{vdd}} 0 {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
        f"{(PERIOD / 2 - EDGE) * 1e12:.0f}p {PERIOD * 1e12:.0f}p)",
        "xclk   CLK clk_src VDRV 0 sg13g2_buf_4",
        f"vrst   rst_src 0 {pwl([(0, 1), (fall[0], 0)])}",
        "xrst   RST rst_src VDRV 0 sg13g2_buf_1",
        f"ven    access_src 0 {pwl([(0, 0), (fall[0], 1), (fall[2], 0)])}",
        "xen    EN access_src VDRV 0 sg13g2_buf_1",
        "xwe    WE access_src VDRV 0 sg13g2_buf_1",
        f"vaddr  addr_src 0 {pwl([(0, 0), (fall[0], 1)])}",
        *(f"xaddr{bit} ADDR{bit} addr_src VDRV 0 sg13g2_buf_1" for bit in range(4)),
        f"vdin   din_src 0 {pwl([(0, 0), (fall[0], 1), (fall[1], 0)])}",
        *(f"xdin{bit} DIN{bit} din_src VDRV 0 sg13g2_buf_1" for bit in range(BITS)),
        "vcode  code_src 0 0",
        "xcode0 CODE0 code_src VDRV 0 sg13g2_buf_1",
        "xcode1 CODE1 code_src VDRV 0 sg13g2_buf_1",
        "",
        "* core",
        "xcore CLK RST EN WE ADDR0 ADDR1 ADDR2 ADDR3",
        "+ " + " ".join(f"DIN{bit}" for bit in range(BITS)),
        "+ CODE0 CODE1",
        "+ " + " ".join(f"DOUT{bit}" for bit in range(BITS)) + " VSUP 0 sram16x16_core",
        "",
        "* DOUT loads",
    ]
    for bit in range(BITS):
        lines += [f"xload{bit} sense{bit} DOUT{bit} VDRV 0 sg13g2_buf_1", f"cload{bit} DOUT{bit} 0 20f"]

    lines += ["", f"* row {ROW} holds 0 and every other row 1"]
    for column in range(BITS):
        for row in range(16):
            q, qb = ("0", "{vdd}") if row == ROW else ("{vdd}", "0")
            cell = f"xcore.xcolumn{column}.xcell{row}"
            lines.append(f".ic v({cell}_q)={q} v({cell}_qb)={qb}")

    saved = " ".join([WORDLINE, ISOLATE] + [f"{node(column, 'q')} {node(column, 'qb')}" for column in range(BITS)])
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran 20p {3 * PERIOD * 1e9:g}n 0 20p",
        f"wrdata {wave} {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def node(column, name):
    # the extracted column is flat, so a cell's node x/n is named x_n
    return f"xcore.xcolumn{column}.xcell{ROW}_{name}"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

@dataclass
class Flip:
    column: int
    write: int
    flip: float
    margin: float

    @property
    def failed(self):
        return not self.margin >= 0


def pulses(time, wordline, level):
    """(rise, fall) of each wordline pulse at level."""
    rises = crossings(time, wordline, level, "rise")
    falls = crossings(time, wordline, level, "fall")
    found = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            raise WaveError(f"the wordline rises at {rise * 1e9:.3f} ns and never falls")
        found.append((float(rise), float(after[0])))
    return found


def flip(time, q, qb, rise, fall, end, direction):
    """Flip time and margin of one write, or None when the cell did not start from the old value.

    The flip is the last crossing of q and qb in the written direction between the wordline's rise and end,
    past which the cell completes on its own. A cell that holds its old value at end gets an infinitely
    negative margin and a NaN flip time."""
    difference = q - qb
    old = -1 if direction == "rise" else 1
    start = difference[time >= rise][0]
    if math.copysign(1, start) != old:
        return None
    final = difference[time <= end][-1]
    if math.copysign(1, final) == old:
        return math.nan, -math.inf
    found = crossings(time, difference, 0.0, direction)
    found = found[(found > rise) & (found <= end)]
    if found.size == 0:
        raise WaveError(f"q and qb change order between {rise * 1e9:.3f} ns and {end * 1e9:.3f} ns but never cross")
    crossing = float(found[-1])
    return crossing - rise, fall - crossing


def flips(wave, vdd, columns=BITS, writes=WRITES):
    """Every flip of row 15 in a wave read by read_wave."""
    time = wave["time"]
    found = pulses(time, wave[WORDLINE], vdd / 2)
    if len(found) != len(writes):
        raise WaveError(f"the wordline made {len(found)} pulses, not the {len(writes)} writes of the deck")

    # A flip with the amplifier still on the bitlines is not the core's write, so WR_ISO must be high
    # through every wordline pulse.
    for write, (rise, fall) in enumerate(found):
        during = (time >= rise) & (time <= fall)
        if not np.all(wave[ISOLATE][during] > vdd / 2):
            raise WaveError(f"WR_ISO is not high through write {write} ({rise * 1e9:.3f} to {fall * 1e9:.3f} ns)")

    events = []
    for write, ((rise, fall), direction) in enumerate(zip(found, writes)):
        end = found[write + 1][0] if write + 1 < len(found) else float(time[-1])
        for column in range(columns):
            one = flip(time, wave[node(column, "q")], wave[node(column, "qb")], rise, fall, end, direction)
            if one is not None:
                events.append(Flip(column, write, *one))
    return events


def read_flips(path, vdd):
    """Every flip in a wave file of the deck, which must reach the end of the run."""
    wave = read_wave(path, [WORDLINE, ISOLATE] + [node(column, part) for column in range(BITS) for part in ("q", "qb")])
    if wave["time"][-1] < 3 * PERIOD * 0.999:
        raise WaveError(f"{path}: the run stops at {wave['time'][-1] * 1e9:.3f} ns")
    return flips(wave, vdd)


def figures(events, suffix=""):
    """flip_mean_ps, flip_sigma_ps, write_margin_ps, write_margin_min_ps and failed_writes.

    A cell that never flipped has no margin, so both margins are then minus infinity, which fails any row
    that holds them. Its flip time is left out of the mean and sigma."""
    done = [event for event in events if math.isfinite(event.margin)]
    if len(done) < 2:
        raise WaveError(f"{len(done)} cells flipped, too few for a sigma")
    times = [event.flip * 1e12 for event in done]
    margins = [event.margin * 1e12 for event in done]
    every = len(done) == len(events)
    values = {
        "flip_mean_ps": statistics.fmean(times),
        "flip_sigma_ps": statistics.stdev(times),
        "write_margin_ps": statistics.fmean(margins) - SIGMAS * statistics.stdev(margins) if every else -math.inf,
        "write_margin_min_ps": min(margins) if every else -math.inf,
        "failed_writes": sum(event.failed for event in events),
    }
    return {name + suffix: value for name, value in values.items()}


def lower_margin(values):
    """write_margin_ps becomes the lower of the cold and the hot end."""
    both = [values["write_margin_ps_cold"], values["write_margin_ps_hot"]]
    return dict(values, write_margin_ps=min(both))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

LOG_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                       r"unable to open|no such command|is not a valid .* line|^undefined parameter|"
                       r"too (few|many) parameters for subcircuit")


def check_log(text):
    found = [line.strip() for line in text.split("\n") if LOG_ERROR.search(line)]
    if found:
        raise RunError(f"ngspice: {found[0][:200]}")


def simulate(folder, name, header_text, netlist, pdk_root, vdd):
    header = folder / f"{name}_header.spice"
    header.write_text(header_text)
    wave = folder / f"{name}_wave.txt"
    wave.unlink(missing_ok=True)
    sp = folder / f"{name}.sp"
    sp.write_text(deck(header, netlist, pdk_root, wave.name))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", sp.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    check_log(log.read_text(errors="replace"))
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode}; see {log}")
    return read_flips(wave, vdd)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        header = with_mismatch(Path(os.environ["SIGNOFF_HEADER"]).read_text())
        pdk_root = os.environ["PDK_ROOT"]
        if ".subckt" not in netlist.read_text().lower():
            raise RunError(f"{netlist} holds no subcircuit")

        # every corner is held at both ends of the temperature range
        values = {}
        for suffix, temp in (("_cold", COLD), ("_hot", HOT)):
            ended = at_temperature(header, temp)
            values |= figures(simulate(folder, "write" + suffix, ended, netlist, pdk_root, vdd), suffix)
        values = lower_margin(values)
    except (KeyError, OSError, ValueError, RunError) as error:
        print(f"error: write margin: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
