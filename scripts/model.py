#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py    block simulations and parameters of the real-number model
# ------------------------------------------------------------------------------

import math
import os
import re
import resource
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import WaveError, crossings, read_wave  # noqa: E402
from write_margin import RunError, check_log, with_mismatch  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "build" / "xschem"
SPICE = ROOT / "spice"
BENCHES = ROOT / "benches"
BLOCKS = BENCHES / "model"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

SEED = 1
COPIES = 40
BITS = 16
ROWS = 16
FAR = 15
CODES = 4
EDGE = 50e-12
MACROS = 1000

# rising CLK edges of the ladder deck's reads at codes 0 to 3
LADDER_EDGES = [2.5e-9, 7.5e-9, 12.5e-9, 22.5e-9]
LADDER_WINDOW = 5e-9

# The ladder read ahead of each of its four reads: the relation of its data to the
# next read's and its code, or None for the first read, which starts precharged.
LADDER_BEFORE = [None, ("same", 0), ("same", 1), ("opposite", 3)]

# differential agreement: 3 mV or 10% of the transistor figure, whichever is larger
DV_FLOOR_MV = 3.0
DV_SHARE = 0.1

# copies on one driver, about the 16 columns of the core
GROUP = 14

# sense-amplifier staircase of BL - BLB, in mV, run in this order
FINE = [step * 4 for step in range(-6, 7)]
STAIRCASE = [-600, -300, -200, -100, -50, *FINE, 50, 100, 200, 300, 600]
PULSE = 0.8e-9
SETTLE = 0.3e-9
PRECHARGE = 0.2e-9
LEAD = 0.2e-9
SENSE = 0.15e-9
# SAE must rise after precharge ends, and fall this long before the next precharge ends
RECOVERY = 0.2e-9
SENSE_STEP = "25p"

PARAMETERS = (
    "t_clk_dwl_ps", "t_dwl_rdet_ps",
    *(f"t_rdet_tap_ps_{code}" for code in range(CODES)),
    "t_tap_sae_ps", "t_clk_wl_ps", "slew_mv_ps", "t_dead_ps",
    "offset_mean_mv", "offset_sigma_mv", "cell_sigma_rel", "replica_sigma_ps",
    "flip_mean_ps", "flip_sigma_ps", "write_window_ps", "noise_mv",
    *(f"t_sae_ref_ps_{code}" for code in range(CODES)),
)

RELATIONS = ("same", "opposite")
HISTORY = tuple(f"history_{relation}_mv_{code}" for relation in RELATIONS for code in range(CODES))


# ------------------------------------------------------------------------------
# Header and seeds
# ------------------------------------------------------------------------------

SEED_OPTION = re.compile(r"(?im)^(\.options?\b.*?\bseed\s*=\s*)(\d+)")


def with_seed(header, seed):
    """The header with its seed option set to seed, or a seed option added."""
    if SEED_OPTION.search(header):
        return SEED_OPTION.sub(lambda match: f"{match[1]}{seed}", header)
    return header.rstrip("\n") + f"\n.option seed={seed}\n"


def base_seed(environment, default=SEED):
    text = environment.get("SIGNOFF_SEED", "").strip()
    if not text:
        return default
    if not text.isdigit():
        raise RunError(f"SIGNOFF_SEED is not a whole number: {text!r}")
    return int(text)


# ------------------------------------------------------------------------------
# Extracted column
# ------------------------------------------------------------------------------

class Column:
    """The column subcircuit of an extracted netlist: ports, devices and capacitors."""

    def __init__(self, text, name="column"):
        lines = text.splitlines()
        start = [number for number, line in enumerate(lines)
                 if re.match(rf"(?i)^\.subckt\s+{name}\s", line)]
        if len(start) != 1:
            raise RunError(f"the netlist holds {len(start)} subcircuits named {name}, not one")
        self.ports = lines[start[0]].split()[2:]
        self.devices = []
        self.capacitors = []
        for line in lines[start[0] + 1:]:
            words = line.split()
            if not words or line.startswith("*"):
                continue
            if words[0].lower() == ".ends":
                break
            if line.startswith("+"):
                raise RunError("continuation lines in the extracted column are not read")
            kind = words[0][0].upper()
            if kind == "X" and len(words) >= 6:
                self.devices.append((words[0], words[1:5], words[5:]))
            elif kind == "C" and len(words) == 4:
                self.capacitors.append((words[0], words[1], words[2], spice_number(words[3])))
            else:
                raise RunError(f"an extracted line is not read: {line[:80]}")
        else:
            raise RunError(f"the subcircuit {name} has no .ends")
        if not self.devices:
            raise RunError(f"the subcircuit {name} holds no devices")

    def total(self, net):
        """Every capacitance on net, to any other net, in farads."""
        return sum(value for _, a, b, value in self.capacitors if net in (a, b) and a != b)

    def carve(self, name, ports, keep):
        """A subcircuit of the devices whose nodes all pass keep. Capacitors between kept nets stay, and
        those from a kept net to a dropped one go to VSS. Shorted dummies are left out."""
        devices = [(device, nodes, rest) for device, nodes, rest in self.devices
                   if all(keep(node) for node in nodes) and len(set(nodes[:3])) > 1]
        if not devices:
            raise RunError(f"no device of the column belongs in {name}")
        kept = set(ports) | {node for _, nodes, _ in devices for node in nodes}
        lines = [f".subckt {name} {' '.join(ports)}"]
        lines += [" ".join([device, *nodes, *rest]) for device, nodes, rest in devices]
        for capacitor, a, b, value in self.capacitors:
            if a in kept and b in kept:
                lines.append(f"{capacitor} {a} {b} {value:.6g}")
            elif a in kept or b in kept:
                lines.append(f"{capacitor} {a if a in kept else b} VSS {value:.6g}")
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n", len(devices)


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise RunError(f"not a SPICE number: {text}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


SENSE_NETS = {"BL", "BLB", "SAE", "SO", "SOB", "VDD", "VSS"}


def sense_subcircuit(column):
    """The drawn sense amplifier with the capacitance of its nets in the extracted column."""
    text, count = column.carve("sense_drawn", ["BL", "BLB", "SAE", "SO", "SOB", "VDD", "VSS"],
                               lambda node: node in SENSE_NETS or node.startswith("xsense_"))
    if count < 7 or not re.search(r"(?m)^X\S* \S+ SAE ", text):
        raise RunError(f"the sense amplifier carved from the column has {count} devices")
    return text


def gates_on(latch, net, name):
    """The devices of the output latch whose gate is net, with their other terminals on VSS."""
    found = [(device, ["VSS", nodes[1], "VSS", "VSS"], rest) for device, nodes, rest in latch.devices
             if nodes[1] == net]
    if not found:
        raise RunError(f"no device of the output latch has its gate on {net}")
    lines = [f".subckt {name} {net} VSS"]
    lines += [" ".join([device, *nodes, *rest]) for device, nodes, rest in found]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def input_stage(latch, name="latch_input"):
    """The devices of the output latch that load SO and SOB: its two input inverters and the gates they
    drive, whose other terminals go to VSS as in the column's offset bench."""
    first = [(device, nodes, rest) for device, nodes, rest in latch.devices if nodes[1] in ("SO", "SOB")]
    outputs = {node for _, nodes, _ in first for node in (nodes[0], nodes[2])} - {"VDD", "VSS", "SO", "SOB"}
    second = [(device, ["VSS", nodes[1], "VSS", "VSS"], rest) for device, nodes, rest in latch.devices
              if nodes[1] in outputs]
    if len(first) < 4 or not second:
        raise RunError(f"the output latch has {len(first)} devices on SO and SOB and {len(second)} after them")
    lines = [f".subckt {name} SO SOB VDD VSS"]
    lines += [" ".join([device, *nodes, *rest]) for device, nodes, rest in first + second]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def slice_subcircuit(column, row=FAR):
    """The column with only one cell, its periphery and the wiring of every net."""
    other = re.compile(rf"^xcell(?!{row}_)\d+_")
    text, count = column.carve("column_slice", column.ports, lambda node: not other.match(node))
    if count >= len(column.devices) or f" xcell{row}_" not in text:
        raise RunError(f"the one-cell slice of the column has {count} devices and no cell {row}")
    return text


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def edge(time, values, level, direction, start, end=math.inf):
    """The first crossing in the given direction after start and before end."""
    found = crossings(time, values, level, direction)
    found = found[(found > start) & (found < end)]
    if found.size == 0:
        raise WaveError(f"no {direction} through {level:.3g} between {start * 1e9:.3f} ns and "
                        f"{end * 1e9:.3f} ns")
    return float(found[0])


def linear_fit(time, values, start, end, step=1e-12):
    """Slope and zero crossing of a straight line fitted to values from start to end."""
    if not time[0] <= start < end <= time[-1]:
        raise WaveError(f"the fit from {start * 1e9:.3f} ns to {end * 1e9:.3f} ns is not inside the run")
    if end - start < 20 * step:
        raise WaveError("the fit window is too short")
    grid = np.arange(start, end, step)
    slope, intercept = np.polyfit(grid, np.interp(grid, time, values), 1)
    if not slope > 0:
        raise WaveError(f"the differential does not grow: {slope:.3g} V/s")
    return float(slope), float(-intercept / slope)


def decisions(time, so, sob, samples):
    """True where SO lies above SOB at each sample time, a read of 1."""
    return [bool(np.interp(sample, time, so) > np.interp(sample, time, sob)) for sample in samples]


def threshold(levels, decided):
    """The level at which the decisions, taken in the order of their levels, turn from 0 to 1."""
    if len(levels) != len(decided) or len(levels) < 2:
        raise WaveError("the staircase and its decisions differ in length")
    if len(set(levels)) != len(levels):
        raise WaveError("the staircase repeats a level")
    pairs = sorted(zip(levels, decided))
    levels, decided = [level for level, _ in pairs], [bit for _, bit in pairs]
    if not any(decided):
        raise WaveError(f"every decision is 0 up to {levels[-1]} mV")
    if all(decided):
        raise WaveError(f"every decision is 1 down to {levels[0]} mV")
    turn = decided.index(True)
    if not all(decided[turn:]):
        raise WaveError("the decisions turn more than once along the staircase")
    return (levels[turn - 1] + levels[turn]) / 2


def spread(values, name):
    """Mean and sample sigma, refusing too few values or a zero sigma."""
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise WaveError(f"{name}: {len(values)} values, or one is not finite")
    sigma = statistics.stdev(values)
    if not sigma > 0:
        raise WaveError(f"{name}: the sigma is zero")
    return statistics.fmean(values), sigma


def sae_error_pct(model, reference):
    """Largest relative error of the model's SAE delay over the codes, in %."""
    if len(model) != CODES or len(reference) != CODES:
        raise ValueError(f"{len(model)} model and {len(reference)} reference delays, not {CODES} each")
    if not all(value > 0 for value in reference):
        raise ValueError("a reference delay is not positive")
    return max(abs(m - r) / r * 100 for m, r in zip(model, reference))


def dv_error_ratio(model, reference):
    """Largest error of the model's differential over the codes, in units of 3 mV or 10% of the
    transistor figure, whichever is larger."""
    if len(model) != CODES or len(reference) != CODES:
        raise ValueError(f"{len(model)} model and {len(reference)} transistor differentials, not {CODES} each")
    return max(abs(m - r) / max(DV_FLOOR_MV, DV_SHARE * abs(r)) for m, r in zip(model, reference))


def error_pct(model, reference):
    if not reference > 0:
        raise ValueError(f"the transistor figure is {reference}")
    return abs(model - reference) / reference * 100


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def write_parameters(path, values, corner):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise RunError(f"no value for {', '.join(missing)}")
    bad = [name for name in PARAMETERS if not math.isfinite(values[name])]
    if bad:
        raise RunError(f"a value is not finite: {', '.join(bad)}")
    lines = [f"# model parameters at {corner}, written by scripts/model.py"]
    width = max(len(name) for name in PARAMETERS)
    lines += [f"{name:<{width}}  {values[name]:.6g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def write_history(path, values, corner):
    bad = [name for name in HISTORY if not math.isfinite(values[name])]
    if bad:
        raise RunError(f"a history figure is not finite: {', '.join(bad)}")
    lines = [f"# bitline history at {corner}, written by scripts/model.py",
             "# pair imbalance at the next read's wordline rise against a read from full precharge, in mV,",
             "# positive where it helps the next read"]
    width = max(len(name) for name in HISTORY)
    lines += [f"{name:<{width}}  {values[name]:.6g}" for name in HISTORY]
    Path(path).write_text("\n".join(lines) + "\n")


def read_history(path):
    values = read_table(path)
    unknown = [name for name in values if name not in HISTORY]
    missing = [name for name in HISTORY if name not in values]
    if unknown or missing:
        raise ValueError(f"{path}: unknown {', '.join(unknown) or 'none'}, missing {', '.join(missing) or 'none'}")
    return values


def ladder_history(history):
    """The history term of each ladder read, from the read ahead of it, in mV."""
    return [0.0 if before is None else history[f"history_{before[0]}_mv_{before[1]}"] for before in LADDER_BEFORE]


def read_table(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: not a name and a value")
        if words[0] in values:
            raise ValueError(f"{path}:{number}: {words[0]} is given twice")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: {words[1]!r} is not a number") from None
        if not math.isfinite(values[words[0]]):
            raise ValueError(f"{path}:{number}: {words[1]!r} is not finite")
    return values


def read_parameters(path):
    values = read_table(path)
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return values


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def pwl(points):
    """A PWL source from (time, volts) pairs, each change a 50 ps edge."""
    (start, level), rest = points[0], points[1:]
    if start != 0:
        raise ValueError("the first level is the one at time 0")
    out = [(0.0, level)]
    for time, new in rest:
        out += [(time, level), (time + EDGE, new)]
        level = new
    return "pwl(" + " ".join(f"{time * 1e12:.1f}p {value:.6g}" for time, value in out) + ")"


def digital(points, vdd):
    """pwl of (time, bit) pairs."""
    return pwl([(time, vdd if bit else 0.0) for time, bit in points])


def header_lines(header, netlist, *includes):
    # The cells under test come first: ngspice keeps the first definition of a subcircuit.
    lines = [f'.include "{header}"']
    if netlist:
        lines.append(f'.include "{netlist}"')
    lines += [f'.include "{path}"' for path in includes]
    return lines


def control(saved, analysis, wave):
    return [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)}",
        analysis,
        f"wrdata {wave} {' '.join(saved)}",
        ".endc",
        ".end",
    ]


def groups(count=COPIES, size=GROUP):
    return [list(range(start, min(start + size, count))) for start in range(0, count, size)]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def staircase_starts():
    return [SETTLE + number * PULSE for number in range(len(STAIRCASE))]


def sample_times(time, sense_enable, vdd, starts):
    """Just ahead of each fall of SAE, where the decision of its step is read. Each SAE pulse must lie
    between the end of its own precharge and the recovery time before the next one ends, because a latch
    that is not restored carries its last decision into the next step."""
    rises = crossings(time, sense_enable, vdd / 2, "rise")
    falls = crossings(time, sense_enable, vdd / 2, "fall")
    if rises.size != len(starts) or falls.size != len(starts):
        raise WaveError(f"SAE made {rises.size} rises and {falls.size} falls for {len(starts)} steps")
    for start, rise, fall in zip(starts, rises, falls):
        if rise < start + PRECHARGE or fall > start + PULSE + PRECHARGE - RECOVERY:
            raise WaveError(f"the SAE pulse from {rise * 1e9:.3f} ns to {fall * 1e9:.3f} ns does not fit "
                            f"the step at {start * 1e9:.3f} ns")
    return list(falls - 10e-12)


def dithered(levels, share):
    """The staircase moved a share of the way to each next level, so that copies with the same offset
    land at different places within a step. The last level moves by the step below it."""
    steps = [second - first for first, second in zip(levels, levels[1:])]
    return [level + share * step for level, step in zip(levels, steps + steps[-1:])]


def copy_staircases(count=COPIES):
    return [dithered(STAIRCASE, copy / count) for copy in range(count)]


def bitline_pair(vdd, level_mv):
    """BL and BLB for a differential BL - BLB, the lower one taken below the precharge level."""
    difference = level_mv * 1e-3
    return vdd - 0.5 * (abs(difference) - difference), vdd - 0.5 * (abs(difference) + difference)


def sense_deck(header, sense, pdk_root, vdd, wave):
    """40 drawn sense amplifiers with mismatch, each with the input stage of its output latch."""
    starts = staircase_starts()
    end = starts[-1] + PULSE + 0.2e-9
    lines = ["* model sense-amplifier offset, 40 copies with mismatch", *header_lines(
        header, None, sense.path, sense.latch, XSCHEM / "sae_driver.spice", XSCHEM / "precharge.spice",
        Path(pdk_root) / STDCELL)]
    lines += [
        "",
        "* supplies",
        f"VSUP VSUP 0 {vdd:.6g}",
        f"VDRV VDRV 0 {vdd:.6g}",
        "",
        # Each step starts with a short precharge, as a read does, because a latch that decided 0 on a
        # lowered bitline recovers too slowly through its isolation device alone.
        "* precharge, then one SAE pulse a step from the SAE driver of the delay line",
        f"vpch pch_src 0 pulse({vdd:.6g} 0 {SETTLE * 1e9:.4g}n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
        f"{(PRECHARGE - EDGE) * 1e12:.0f}p {PULSE * 1e12:.0f}p)",
        f"vtap tap_src 0 pulse({vdd:.6g} 0 {(SETTLE + LEAD) * 1e9:.4g}n {EDGE * 1e12:.0f}p "
        f"{EDGE * 1e12:.0f}p {(SENSE - EDGE) * 1e12:.0f}p {PULSE * 1e12:.0f}p)",
        f"vhigh high_src 0 {vdd:.6g}",
        "xsae_en SAE_EN high_src VDRV 0 sg13g2_buf_1",
    ]
    # bitline levels through a source resistance, one staircase a copy
    staircases = copy_staircases()
    saved = []
    for group, members in enumerate(groups()):
        lines += [f"xpch{group} pch{group} pch_src VDRV 0 sg13g2_buf_4",
                  f"xtap{group} tap_b{group} tap_src VDRV 0 sg13g2_buf_4",
                  f"xdriver{group} tap_b{group} SAE_EN sae{group} VSUP 0 sae_driver",
                  f"xcsae{group} sae{group} 0 cparasitic c=2f"]
        saved.append(f"sae{group}")
        for copy in members:
            times = [0.0, *starts[1:]]
            pairs = [bitline_pair(vdd, level) for level in staircases[copy]]
            bl = [(time, pair[0]) for time, pair in zip(times, pairs)]
            blb = [(time, pair[1]) for time, pair in zip(times, pairs)]
            lines += [
                f"vbl{copy} bl_src{copy} 0 {pwl(bl)}",
                f"vblb{copy} blb_src{copy} 0 {pwl(blb)}",
                f"rbl{copy} bl_src{copy} bl{copy} 1k",
                f"rblb{copy} blb_src{copy} blb{copy} 1k",
                f"xpre{copy} bl{copy} blb{copy} pch{group} VSUP 0 precharge",
                f"xsense{copy} bl{copy} blb{copy} sae{group} so{copy} sob{copy} VSUP 0 sense_drawn",
                f"xout{copy} so{copy} sob{copy} VSUP 0 latch_input",
            ]
            saved += [f"so{copy}", f"sob{copy}"]
    lines += control(saved, f"tran {SENSE_STEP} {end * 1e9:.4g}n 0 {SENSE_STEP}", wave)
    return "\n".join(lines) + "\n"


def slice_instance(name, bitline, bitline_b, wordline, precharge, write, data, sense_enable, out, out_b):
    wordlines = ["0"] * (ROWS - 1) + [wordline]
    return (f"{name} {bitline} {bitline_b} {' '.join(wordlines)} {precharge} {write} {data} {sense_enable} "
            f"{out} {out_b} VSUP 0 column_slice")


def cell_deck(header, sliced, pdk_root, vdd, end, write, wave):
    """40 far cells with mismatch on their own bitlines. A read when write is False, else a write of 1."""
    launch = 0.4e-9
    lines = [f"* model far-cell {'write' if write else 'read'}, 40 copies with mismatch", *header_lines(
        header, None, sliced, XSCHEM / "wl_driver.spice", Path(pdk_root) / STDCELL)]
    lines += [
        "",
        "* supplies",
        f"VSUP VSUP 0 {vdd:.6g}",
        f"VDRV VDRV 0 {vdd:.6g}",
        "",
        "* precharge off, write enable, then the wordline, through kit drivers",
        f"vpch pch_src 0 {digital([(0, 0), (0.2e-9, 1)], vdd)}",
        f"vwe we_src 0 {digital([(0, 0), (0.3e-9, 1 if write else 0)], vdd)}",
        f"vwl wl_src 0 {digital([(0, 0), (launch, 1)], vdd)}",
        f"vdata data_src 0 {vdd if write else 0:.6g}",
        "vlow low_src 0 0",
    ]
    saved = []
    for group, members in enumerate(groups()):
        lines += [
            f"xpch{group} pch{group} pch_src VDRV 0 sg13g2_buf_4",
            f"xwe{group} we{group} we_src VDRV 0 sg13g2_buf_4",
            f"xdata{group} d{group} data_src VDRV 0 sg13g2_buf_1",
            f"xwl_in{group} wl_in{group} wl_src VDRV 0 sg13g2_buf_1",
            f"xwl{group} wl_in{group} VSUP VSUP wl{group} VSUP 0 wl_driver",
            f"xcwl{group} wl{group} 0 cparasitic c=1f",
            f"xsae{group} sae{group} low_src VDRV 0 sg13g2_buf_1",
        ]
        saved.append(f"wl{group}")
        for copy in members:
            lines.append(slice_instance(f"xslice{copy}", f"bl{copy}", f"blb{copy}", f"wl{group}", f"pch{group}",
                                        f"we{group}", f"d{group}", f"sae{group}", f"so{copy}", f"sob{copy}"))
            lines.append(f".ic v(xslice{copy}.xcell{FAR}_q)=0 v(xslice{copy}.xcell{FAR}_qb)={vdd:.6g} "
                         f"v(bl{copy})={vdd:.6g} v(blb{copy})={vdd:.6g}")
            saved += [f"xslice{copy}.xcell{FAR}_q"] if write else [f"bl{copy}", f"blb{copy}"]
    lines += control(saved, f"tran 25p {end * 1e9:.4g}n 0 25p", wave)
    return "\n".join(lines) + "\n"


def replica_deck(header, pdk_root, vdd, end, wave):
    """40 replica paths with mismatch, each with its DWL driver, replica precharge control and RDET load."""
    lines = ["* model replica spread, 40 copies with mismatch", *header_lines(
        header, None, SPICE / "replica_column.sp", XSCHEM / "wl_driver.spice", XSCHEM / "nand2_1.spice",
        XSCHEM / "inv_1.spice", XSCHEM / "inv_4.spice", Path(pdk_root) / STDCELL)]
    lines += [
        "",
        "* supplies",
        f"VSUP VSUP 0 {vdd:.6g}",
        f"VDRV VDRV 0 {vdd:.6g}",
        "",
        "* access latch set, through kit drivers",
        f"vact act_src 0 {digital([(0, 0), (0.1e-9, 1)], vdd)}",
        f"vhigh high_src 0 {vdd:.6g}",
    ]
    saved = []
    for group, members in enumerate(groups(size=10)):
        lines += [f"xact{group} act{group} act_src VDRV 0 sg13g2_buf_4",
                  f"xread{group} read{group} high_src VDRV 0 sg13g2_buf_1"]
        for copy in members:
            lines += [
                f"xdwl{copy} act{group} VSUP VSUP dwl{copy} VSUP 0 wl_driver",
                f"xcdwl{copy} dwl{copy} 0 cparasitic c=18f",
                f"xrpch_n{copy} dwl{copy} act{group} rpch_n{copy} VSUP 0 nand2_1",
                f"xrpch{copy} rpch_n{copy} rpch_b{copy} VSUP 0 inv_4",
                f"xreplica{copy} dwl{copy} rpch_b{copy} rdet{copy} VSUP 0 replica_column",
                f"xhead{copy} rdet{copy} read{group} head{copy} VSUP 0 nand2_1",
                f"xrdet_n{copy} rdet{copy} rdet_n{copy} VSUP 0 inv_1",
            ]
            saved += [f"dwl{copy}", f"rdet{copy}"]
    lines += control(saved, f"tran 25p {end * 1e9:.4g}n 0 25p", wave)
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist, pdk_root, vdd, low):
    """The far cell on its bitlines with the wordline high, precharge on as the bias point."""
    lines = ["* model read noise at the sense-amplifier input", *header_lines(
        header, netlist, XSCHEM / "wl_driver.spice", Path(pdk_root) / STDCELL)]
    lines += [
        # KLU breaks .noise, so this deck goes back to the Sparse solver.
        ".option sparse",
        "",
        "* supplies",
        f"VSUP VSUP 0 {vdd:.6g}",
        f"VDRV VDRV 0 {vdd:.6g}",
        f"vhigh high_src 0 {vdd:.6g}",
        "vlow low_src 0 0",
        "",
        "* input of the noise run, which only names an AC source",
        "vinput input_src 0 dc 0 ac 1",
        "rinput input_src 0 1k",
        "",
        "* wordline 15 high, every other control low",
        "xwl_in wl_in high_src VDRV 0 sg13g2_buf_1",
        "xwl wl_in VSUP VSUP WL15 VSUP 0 wl_driver",
        "xlow ctl_low low_src VDRV 0 sg13g2_buf_4",
        "xcol BL BLB " + " ".join(["0"] * (ROWS - 1)) + " WL15 ctl_low ctl_low ctl_low ctl_low SO SOB VSUP 0 column",
    ]
    for row in range(ROWS):
        q, qb = (0, vdd) if row == FAR else (vdd, 0)
        lines.append(f".nodeset v(xcol.xcell{row}_q)={q:.6g} v(xcol.xcell{row}_qb)={qb:.6g}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"noise v(SO,SOB) vinput dec 20 {low:.6g} 1e11",
        "setplot noise2",
        "print onoise_total",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Filled bench decks
# ------------------------------------------------------------------------------

INCLUDE = re.compile(r'(?i)^\.include\s+"?([^"\s]+)"?\s*$')
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


def expand(lines, pdk_root, seen):
    """Project includes written out in place, each file once, and kit includes with absolute paths."""
    out = []
    for line in lines:
        match = INCLUDE.match(line.strip())
        if not match:
            out.append(line)
            continue
        path = Path(match[1].replace("$PDK_ROOT", pdk_root))
        if not path.is_absolute():
            path = ROOT / path
        path = path.resolve()
        if not path.is_file():
            raise RunError(f"the deck includes {path}, which does not exist")
        if path in seen:
            continue
        seen.add(path)
        if ROOT in path.parents:
            out += [f"* {path.relative_to(ROOT)}", *expand(path.read_text().splitlines(), pdk_root, seen)]
        else:
            out.append(f'.include "{path}"')
    return out


def fill(deck, header, cells, params, pdk_root):
    """A bench deck filled as signoff fills one: its title, then the header and the cells, then the deck
    with its includes written out, and the run's parameters last, where they override the deck's defaults.
    Each control block runs on one thread, as under signoff's start-up file."""
    lines = Path(deck).read_text().splitlines()
    body = expand(lines[1:], pdk_root, set())
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise RunError(f"{deck} does not end with .end")
    if not any(line.strip().lower() == ".control" for line in body):
        raise RunError(f"{deck} has no control block")
    out = [lines[0], f'.include "{header}"', *(f'.include "{path}"' for path in cells)]
    for line in body[:-1]:
        out.append(line)
        if line.strip().lower() == ".control":
            out.append("set num_threads=1")
    out.append(".param " + " ".join(f"{name}={value:.6g}" for name, value in params.items()))
    out.append(".end")
    return "\n".join(out) + "\n"


def figures(output, names):
    """The named figures a deck printed, each as name = number. A missing one fails the run."""
    found = {}
    for name, text in FIGURE.findall(output):
        found[name.lower()] = float(text)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise RunError(f"the deck printed no {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def inside(name, value, start, end):
    if not start < value < end:
        raise WaveError(f"{name} at {value * 1e9:.3f} ns is outside {start * 1e9:.3f} ns to {end * 1e9:.3f} ns")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Sense:
    """Files and lumped loads taken from the extracted column."""

    def __init__(self, folder, column):
        self.path = folder / "sense_drawn.spice"
        self.path.write_text(sense_subcircuit(column))
        self.latch = folder / "latch_input.spice"
        latch = Column((XSCHEM / "out_latch.spice").read_text(), "out_latch")
        self.latch.write_text(input_stage(latch))
        self.latch_sae = folder / "latch_sae.spice"
        self.latch_sae.write_text(gates_on(latch, "SAE", "latch_sae"))
        self.slice = folder / "column_slice.spice"
        self.slice.write_text(slice_subcircuit(column))
        self.wordline = column.total(f"WL{FAR}")
        self.precharge = column.total("PCH_B")
        if not self.wordline > 0 or not self.precharge > 0:
            raise RunError("the extracted column has no capacitance on WL15 or PCH_B")


CPU = {}


RUN_DONE = re.compile(r"(?m)^No\. of Data Rows\s*:")
RUN_STOPPED = re.compile(r"(?i)timestep too small|aborted")


def deck_checks(output):
    """The log less the error lines printed after the run has ended, and those lines. They come from the
    deck's own control script, whose measures start at -1 and whose checks print an error for a read that
    went wrong, and never from a simulation that stopped."""
    match = RUN_DONE.search(output)
    if not match:
        return output, []
    lines = output[match.start():].splitlines()
    failed = [line.strip() for line in lines
              if line.strip().lower().startswith("error") and not RUN_STOPPED.search(line)]
    kept = [line for line in lines if line.strip() not in failed]
    return output[:match.start()] + "\n".join(kept), failed


def simulate(folder, name, text, checks=False):
    """Run one deck in folder and return its log. Its CPU time is kept in CPU. With checks, the error lines
    of the deck's own checks are returned too, and do not fail the run."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    before = child_seconds()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    CPU[name] = child_seconds() - before
    output = log.read_text(errors="replace")
    rest, failed = deck_checks(output) if checks else (output, [])
    check_log(rest)
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode} on {name}; see {log}")
    return (output, failed) if checks else output


def run_wave(folder, name, text, names):
    wave = folder / f"{name}_wave.txt"
    wave.unlink(missing_ok=True)
    simulate(folder, name, text)
    return read_wave(wave, names)


class Bench:
    """Header, cells and supply with which the nominal bench decks are filled."""

    def __init__(self, folder, header, cells, pdk_root, vdd):
        self.folder = folder
        self.header = header
        self.cells = cells
        self.pdk_root = pdk_root
        self.vdd = vdd

    def run(self, name, deck, names, **params):
        text = fill(deck, self.header, self.cells, {"vdd": self.vdd, **params}, self.pdk_root)
        return figures(simulate(self.folder, name, text), names)


def run_timing(bench, sense):
    names = ["clk_w", "wl_w", "wl_off_w", "clk_r", "dwl_r", "wl_r"]
    found = bench.run("timing", BLOCKS / "timing.sp", names, cwl=sense.wordline, cpch=sense.precharge)
    inside("CLK of the write", found["clk_w"], 1.4e-9, 2.0e-9)
    inside("WL15 of the write", found["wl_w"], found["clk_w"], 4.4e-9)
    inside("WL15 fall of the write", found["wl_off_w"], found["wl_w"], 9.5e-9)
    inside("CLK of the read", found["clk_r"], 11.4e-9, 12.0e-9)
    inside("DWL of the read", found["dwl_r"], found["clk_r"], 14e-9)
    inside("WL15 of the read", found["wl_r"], found["clk_r"], 14e-9)
    return {
        "t_clk_dwl_ps": (found["dwl_r"] - found["clk_r"]) * 1e12,
        "t_clk_wl_ps": (found["wl_r"] - found["clk_r"]) * 1e12,
        "t_clk_wl_write_ps": (found["wl_w"] - found["clk_w"]) * 1e12,
        "write_window_ps": (found["wl_off_w"] - found["wl_w"]) * 1e12,
    }


def run_replica(bench):
    found = bench.run("replica", BLOCKS / "replica.sp", ["t_dwl", "t_rdet"])
    inside("DWL", found["t_dwl"], 0.5e-9, 1.5e-9)
    inside("RDET", found["t_rdet"], found["t_dwl"], 3e-9)
    return {"t_dwl_rdet_ps": (found["t_rdet"] - found["t_dwl"]) * 1e12}


DELAY_STARTS = [0.0, 2.8e-9, 5.4e-9, 8.0e-9, 10.9e-9]


def run_delay(bench):
    names = [f"{event}{code}" for code in range(CODES) for event in ("rdet", "tap", "sae")]
    found = bench.run("delay", BLOCKS / "delay.sp", names)
    values = {}
    for code in range(CODES):
        start, end = DELAY_STARTS[code], DELAY_STARTS[code + 1]
        rdet, tap, sae = found[f"rdet{code}"], found[f"tap{code}"], found[f"sae{code}"]
        inside(f"RDET at code {code}", rdet, start, start + 1.0e-9)
        inside(f"the tap at code {code}", tap, rdet, end)
        inside(f"SAE at code {code}", sae, tap, end)
        values[f"t_rdet_tap_ps_{code}"] = (tap - rdet) * 1e12
        values[f"t_tap_sae_ps_{code}"] = (sae - tap) * 1e12
    steps = [values[f"t_rdet_tap_ps_{code + 1}"] - values[f"t_rdet_tap_ps_{code}"] for code in range(CODES - 1)]
    if min(steps) <= 0:
        raise WaveError("the tap delays do not grow with the code")
    values["t_tap_sae_ps"] = statistics.fmean(values[f"t_tap_sae_ps_{code}"] for code in range(CODES))
    return values


def block_delays(values):
    """CLK to SAE at each code as the sum of the separately measured blocks, in ps."""
    return [values["t_clk_dwl_ps"] + values["t_dwl_rdet_ps"] + values[f"t_rdet_tap_ps_{code}"]
            + values["t_tap_sae_ps"] for code in range(CODES)]


FAR_SAVED = ["wl15", "bl0", "blb0", "bl3", "blb3", "sae0", "sae3"]
# SAE edges of the first far-read run, which only finds WL15 and the SAE drivers' delay
FAR_PROBE = (2.5e-9, 3.5e-9)


def far_read(bench, sense, name, early, late):
    params = {"vdd": bench.vdd, "cwl": sense.wordline, "t_sae_early": early, "t_sae_late": late}
    text = fill(BLOCKS / "far_read.sp", bench.header, bench.cells, params, bench.pdk_root)
    wave = bench.folder / "far_read_wave.txt"
    wave.unlink(missing_ok=True)
    simulate(bench.folder, name, text)
    wave = read_wave(wave, FAR_SAVED)
    time, half = wave["time"], bench.vdd / 2
    wordline = edge(time, wave["wl15"], half, "rise", 1.0e-9)
    senses = [edge(time, wave[f"sae{column}"], half, "rise", start) for column, start in zip((0, 3), (early, late))]
    differentials = [float(np.interp(sense_time, time, wave[f"blb{column}"] - wave[f"bl{column}"]))
                     for column, sense_time in zip((0, 3), senses)]
    start = float(np.interp(wordline, time, wave["blb0"] - wave["bl0"]))
    return wordline, senses, differentials, start


def run_far_read(bench, sense, sense_windows):
    """slew_mv_ps and t_dead_ps as the line through the far-cell differential at SAE 50% at the code-0 and
    the code-3 sense times. A first run finds WL15 and the delay of each SAE driver, and a second places
    the SAE edges."""
    wordline, senses, _, _ = far_read(bench, sense, "far_probe", *FAR_PROBE)
    starts = [wordline + window - (sense_time - probe)
              for window, sense_time, probe in zip((sense_windows[0], sense_windows[-1]), senses, FAR_PROBE)]
    if not 0 < starts[0] < starts[1]:
        raise WaveError(f"the SAE edges of the far read would start at {starts[0] * 1e9:.3f} ns and "
                        f"{starts[1] * 1e9:.3f} ns")
    wordline, senses, differentials, start = far_read(bench, sense, "far_read", *starts)
    early, late = (sense_time - wordline for sense_time in senses)
    slope = (differentials[1] - differentials[0]) / (late - early)
    if not slope > 0:
        raise WaveError(f"the far-cell differential does not grow: {slope:.3g} V/s")
    return {"slew_mv_ps": slope * 1e-9, "t_dead_ps": (early - differentials[0] / slope) * 1e12,
            "far_window_ps_0": early * 1e12, "far_window_ps_3": late * 1e12,
            "far_dv_mv_0": differentials[0] * 1e3, "far_dv_mv_3": differentials[1] * 1e3,
            "far_start_mv": start * 1e3}


def run_history(bench, sense, fresh_mv):
    """The pair's imbalance at the wordline's 50% on a read after a read at each code, of the opposite and of
    the same data, less that of a read from full precharge."""
    found = bench.run("history", BLOCKS / "history.sp", HISTORY, cwl=sense.wordline, cpch=sense.precharge)
    return {name: value - fresh_mv for name, value in found.items()}


def run_ladder(bench):
    """CLK to SAE and the far-row differential at each code on the transistor core. A read that the deck's
    own checks find wrong leaves out the differentials, so the rows that compare them get no figure, while
    the model's own figures are still given."""
    text = fill(BENCHES / "ladder.sp", bench.header, bench.cells, {"vdd": bench.vdd}, bench.pdk_root)
    output, failed = simulate(bench.folder, "ladder", text, checks=True)
    found = figures(output, [f"{name}{code}" for code in range(CODES) for name in ("t_clk", "t_sae")])
    values = {}
    for code, clock_edge in enumerate(LADDER_EDGES):
        clk, sae = found[f"t_clk{code}"], found[f"t_sae{code}"]
        inside(f"CLK of the code-{code} read", clk, clock_edge, clock_edge + 1e-9)
        inside(f"SAE of the code-{code} read", sae, clk, clock_edge + LADDER_WINDOW)
        values[f"t_sae_ref_ps_{code}"] = (sae - clk) * 1e12
    if failed:
        print(f"model: the ladder deck found {len(failed)} errors in its reads, the first '{failed[0]}', so "
              "no differential of the core is given", file=sys.stderr)
        return values
    found = figures(output, [f"dv{code}_mv" for code in range(CODES)])
    values |= {f"ladder_dv_mv_{code}": found[f"dv{code}_mv"] for code in range(CODES)}
    return values


def run_bitline(benches):
    """Sigma of the code-3 differential of the far cells on the core with mismatch, 16 a run, one run a seed."""
    cells = []
    for number, bench in enumerate(benches):
        found = bench.run(f"bitline{number}", BENCHES / "bitline.sp", [f"dv{column}" for column in range(BITS)])
        cells += [found[f"dv{column}"] * 1e3 for column in range(BITS)]
    _, sigma = spread(cells, "far-cell differential")
    return {"bitline_dv3_sigma_mv": sigma}


def model_sigma(model, values):
    """The model's sigma of the code-3 differential: the cell-current draw on the nominal differential, and the
    replica draw on the slew, in mV."""
    cell = model[f"model_dv_mv_{CODES - 1}"] * values["cell_sigma_rel"]
    replica = values["slew_mv_ps"] * values["replica_sigma_ps"]
    return math.hypot(cell, replica)


def run_core_write(bench):
    found = bench.run("core_write", BLOCKS / "core_write.sp", ["t_clk", "t_wl_on", "t_wl_off"])
    inside("CLK of the write", found["t_clk"], 2.5e-9, 3.5e-9)
    inside("WL15 of the write", found["t_wl_on"], found["t_clk"], 5e-9)
    inside("WL15 fall of the write", found["t_wl_off"], found["t_wl_on"], 7.5e-9)
    return {"core_write_window_ps": (found["t_wl_off"] - found["t_wl_on"]) * 1e12}


def run_sense(folder, header, sense, pdk_root, vdd):
    text = sense_deck(header, sense, pdk_root, vdd, "sense_wave.txt")
    names = [f"sae{group}" for group in range(len(groups()))]
    names += [f"{side}{copy}" for copy in range(COPIES) for side in ("so", "sob")]
    wave = run_wave(folder, "sense", text, names)
    time = wave["time"]
    staircases = copy_staircases()
    offsets = []
    for group, members in enumerate(groups()):
        samples = sample_times(time, wave[f"sae{group}"], vdd, staircase_starts())
        for copy in members:
            decided = decisions(time, wave[f"so{copy}"], wave[f"sob{copy}"], samples)
            offsets.append(threshold(staircases[copy], decided))
    mean, sigma = spread(offsets, "sense-amplifier offset")
    return {"offset_mean_mv": mean, "offset_sigma_mv": sigma}, offsets


def run_cells(folder, header, sense, pdk_root, vdd, sense_windows):
    # the wordline reaches 50% up to 0.35 ns after its launch at 0.4 ns at the slow corners
    end = 1.0e-9 + sense_windows[-1]
    text = cell_deck(header, sense.slice, pdk_root, vdd, end, False, "cells_wave.txt")
    names = [f"wl{group}" for group in range(len(groups()))]
    names += [f"{side}{copy}" for copy in range(COPIES) for side in ("bl", "blb")]
    wave = run_wave(folder, "cells", text, names)
    time = wave["time"]
    slopes = []
    for group, members in enumerate(groups()):
        wordline = edge(time, wave[f"wl{group}"], vdd / 2, "rise", 0.0)
        for copy in members:
            start = wordline + max(sense_windows[0], 0.0)
            slope, _ = linear_fit(time, wave[f"blb{copy}"] - wave[f"bl{copy}"], start,
                                  wordline + sense_windows[-1])
            slopes.append(slope)
    mean, sigma = spread(slopes, "cell read slope")
    return {"cell_sigma_rel": sigma / mean}


def run_writes(folder, header, sense, pdk_root, vdd, window):
    end = 0.5e-9 + 1.25 * window
    text = cell_deck(header, sense.slice, pdk_root, vdd, end, True, "writes_wave.txt")
    names = [f"wl{group}" for group in range(len(groups()))]
    names += [f"xslice{copy}.xcell{FAR}_q" for copy in range(COPIES)]
    wave = run_wave(folder, "writes", text, names)
    time = wave["time"]
    flips = []
    for group, members in enumerate(groups()):
        wordline = edge(time, wave[f"wl{group}"], vdd / 2, "rise", 0.0)
        for copy in members:
            flipped = edge(time, wave[f"xslice{copy}.xcell{FAR}_q"], vdd / 2, "rise", wordline)
            flips.append((flipped - wordline) * 1e12)
    mean, sigma = spread(flips, "flip time")
    return {"flip_mean_ps": mean, "flip_sigma_ps": sigma}


def run_replicas(folder, header, pdk_root, vdd, nominal_ps):
    # DWL reaches 50% up to 0.5 ns after the launch at the slow corners
    end = 0.55e-9 + 1.5 * nominal_ps * 1e-12
    text = replica_deck(header, pdk_root, vdd, end, "replicas_wave.txt")
    names = [f"{node}{copy}" for copy in range(COPIES) for node in ("dwl", "rdet")]
    wave = run_wave(folder, "replicas", text, names)
    time = wave["time"]
    delays = []
    for copy in range(COPIES):
        launch = edge(time, wave[f"dwl{copy}"], vdd / 2, "rise", 0.0)
        delays.append((edge(time, wave[f"rdet{copy}"], vdd / 2, "rise", launch) - launch) * 1e12)
    _, sigma = spread(delays, "replica delay")
    return {"replica_sigma_ps": sigma}


NOISE_TOTAL = re.compile(r"(?im)^\s*onoise_total\s*=\s*(\S+)\s*$")


def noise_total(output):
    """The integrated output noise printed by the noise deck, in volts."""
    found = NOISE_TOTAL.findall(output)
    if len(found) != 1:
        raise RunError(f"the noise run printed onoise_total {len(found)} times")
    value = spice_number(found[0])
    if not value > 0:
        raise RunError(f"the integrated noise is {value}")
    return value


def run_noise(folder, header, netlist, pdk_root, vdd):
    # An estimate only, because ngspice has no periodic noise analysis. The read state is linearised with
    # precharge on as its bias, which leaves the bitlines' kT/C and the cell's own noise, integrated from
    # 1 MHz, far below the inverse of a sense window, to 100 GHz.
    output = simulate(folder, "noise", noise_deck(header, netlist, pdk_root, vdd, 1e6))
    return {"noise_mv": noise_total(output) * 1e3}


# ------------------------------------------------------------------------------
# Population
# ------------------------------------------------------------------------------

def population(params, history, folder, seed):
    try:
        from model_population import run_population
    except ImportError as error:
        raise RunError(f"the population runner cannot be loaded: {error}") from None
    try:
        result = run_population(str(params), str(history), str(folder), macros=MACROS, seed=seed)
    except (RuntimeError, OSError, ValueError) as error:
        raise RunError(f"the population run failed: {type(error).__name__}: {error}") from None
    keys = ("macros", "uncalibrated", "read_failures", "nominal_code", "model_sae_ps", "model_dv_mv")
    missing = [key for key in keys if key not in result]
    if missing:
        raise RunError(f"the population result has no {', '.join(missing)}")
    values = {name: int(result[name]) for name in ("macros", "uncalibrated", "read_failures", "nominal_code")}
    values |= {f"model_sae_ps_{code}": float(delay) for code, delay in enumerate(result["model_sae_ps"])}
    values |= {f"model_dv_mv_{code}": float(value) for code, value in enumerate(result["model_dv_mv"])}
    values |= {name: int(count) for name, count in result.items() if name.startswith("code_count_")}
    return values


def comparisons(model, transistors):
    """The model against the transistor decks: SAE delay, differential and write window."""
    codes = range(CODES)
    values = {
        "sae_error_pct": sae_error_pct([model[f"model_sae_ps_{code}"] for code in codes],
                                       [transistors[f"t_sae_ref_ps_{code}"] for code in codes]),
        "write_window_error_pct": error_pct(transistors["write_window_ps"], transistors["core_write_window_ps"]),
    }
    values["model_dv3_sigma_mv"] = model_sigma(model, transistors)
    values["dv3_sigma_ratio"] = values["model_dv3_sigma_mv"] / transistors["bitline_dv3_sigma_mv"]
    # each ladder read starts from what the ladder read before it left on the bitlines
    predicted = [model[f"model_dv_mv_{code}"] + term
                 for code, term in enumerate(ladder_history(transistors))]
    values |= {f"model_ladder_dv_mv_{code}": value for code, value in enumerate(predicted)}
    if all(f"ladder_dv_mv_{code}" in transistors for code in codes):
        values["dv_error_ratio"] = dv_error_ratio(predicted, [transistors[f"ladder_dv_mv_{code}"] for code in codes])
    return values


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def child_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + child_seconds()


def show(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        nominal = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        pdk_root = os.environ["PDK_ROOT"]
        seed = base_seed(os.environ)
        header_text = nominal.read_text()
        mismatch = with_mismatch(header_text)
        headers = []
        for number, name in enumerate(("sense", "cells", "writes", "replicas", "bitline0", "bitline1")):
            path = folder / f"{name}_header.spice"
            path.write_text(with_seed(mismatch, seed + number))
            headers.append(path)
        sense = Sense(folder, Column(netlist.read_text()))
        bench = Bench(folder, nominal, [netlist, sense.path, sense.latch, sense.latch_sae, sense.slice],
                      pdk_root, vdd)

        # blocks on nominal devices
        values = run_timing(bench, sense)
        values |= run_replica(bench)
        values |= run_delay(bench)
        block_sae = block_delays(values)
        sense_windows = [(delay - values["t_clk_wl_ps"]) * 1e-12 for delay in block_sae]
        values |= run_far_read(bench, sense, sense_windows)
        values |= run_history(bench, sense, values["far_start_mv"])

        # mismatch and noise
        values |= run_sense(folder, headers[0], sense, pdk_root, vdd)[0]
        values |= run_cells(folder, headers[1], sense, pdk_root, vdd, sense_windows)
        values |= run_writes(folder, headers[2], sense, pdk_root, vdd, values["write_window_ps"] * 1e-12)
        values |= run_replicas(folder, headers[3], pdk_root, vdd, values["t_dwl_rdet_ps"])
        values |= run_noise(folder, nominal, netlist, pdk_root, vdd)

        # transistor core, column extracted
        values |= run_ladder(bench)
        values |= run_core_write(bench)
        values |= run_bitline([Bench(folder, header, bench.cells, pdk_root, vdd) for header in headers[4:]])

        params = folder / "model" / "params.txt"
        params.parent.mkdir(exist_ok=True)
        write_parameters(params, values, corner)
        read_parameters(params)
        history = folder / "model" / "history.txt"
        write_history(history, values, corner)
        read_history(history)
        shown = {name: values[name] for name in PARAMETERS if name != "cell_sigma_rel"}
        shown["cell_sigma_pct"] = values["cell_sigma_rel"] * 100
        shown |= {name: values[name] for name in ("t_clk_wl_write_ps",
                                                  "core_write_window_ps", "bitline_dv3_sigma_mv")}
        shown |= {f"t_tap_sae_ps_{code}": values[f"t_tap_sae_ps_{code}"] for code in range(CODES)}
        shown |= {name: values[name] for name in ("far_window_ps_0", "far_window_ps_3", "far_dv_mv_0", "far_dv_mv_3",
                                                  "far_start_mv", *HISTORY)}
        shown |= {f"block_sae_ps_{code}": delay for code, delay in enumerate(block_sae)}
        shown |= {name: value for name, value in values.items() if name.startswith("ladder_dv_mv_")}
        shown |= {f"cpu_{name}_s": seconds for name, seconds in CPU.items()}
        shown["cpu_decks_s"] = cpu_seconds()
        show(shown)
        model = population(params, history, folder / "model", seed)
        show(model)
        show(comparisons(model, values))
        show({"cpu_s": cpu_seconds()})
    except (KeyError, OSError, ValueError, RunError) as error:
        print(f"error: model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
