#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pin_timing.py    setup and hold of the input pins by bisection
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import WaveError, crossings, read_wave  # noqa: E402
from write_margin import RunError, at_temperature, check_log, with_mismatch  # noqa: E402
import model  # noqa: E402
from model import with_seed  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice" / "sram16x16_core.sp"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

BITS = 16
PERIOD = 5e-9
FIRST_EDGE = 2.5e-9
EDGE = 50e-12
RESET_END = 1e-9
READ_SAMPLE = 4.4e-9
CODE = 3

# The controller's mux and output bridge, as the macro bench models them: the
# change reaches the core-side buffer 100 ps after the user pin, with a 50 ps ramp.
MUX_DELAY = 100e-12

COLD = -20
SAMPLES = 1
SEED = 1
WORKERS = 2

# Offsets are searched between these bounds in STEPS halvings, 640 ps down to 10 ps.
LOW = -0.24e-9
HIGH = 0.40e-9
STEPS = 6


# ------------------------------------------------------------------------------
# Probes
# ------------------------------------------------------------------------------

@dataclass
class Probe:
    """One clock edge at which every listed pin changes together.

    before holds the pins up to the change and after from the change on. A hold
    probe changes them after the edge and expects the access of before. A setup
    probe changes them ahead of the edge and expects the access of after."""
    name: str
    kind: str
    before: dict
    after: dict
    memory: dict = field(default_factory=dict)

    @property
    def expected(self):
        return self.before if self.kind == "hold" else self.after

    @property
    def pins(self):
        return sorted(pin for pin in self.after if self.after[pin] != self.before[pin])


def access(en, we, addr, din):
    return {"EN": en, "WE": we, "ADDR": addr, "DIN": din}


# Each probe uses its own pair of rows, picked by ADDR1 to ADDR3, so that every
# edge is judged apart from the others. Only ADDR0 is probed.
PROBES = [
    Probe("write_hold", "hold", access(1, 1, 0, 0x00FF), access(0, 0, 1, 0xFF00), {0: 0xFF00, 1: 0x0F0F}),
    Probe("read_hold", "hold", access(1, 0, 3, 0x5A5A), access(1, 1, 2, 0x5A5A), {2: 0x3333, 3: 0xCCCC}),
    Probe("idle_hold", "hold", access(0, 1, 4, 0xA5A5), access(1, 1, 4, 0xA5A5), {4: 0x3C3C, 5: 0xC3C3}),
    Probe("read_setup", "setup", access(1, 1, 9, 0x1E1E), access(1, 0, 8, 0x1E1E), {8: 0x9999, 9: 0x6969}),
    Probe("write_setup", "setup", access(0, 0, 6, 0xF00F), access(1, 1, 7, 0x0FF0), {6: 0x6666, 7: 0xF00F}),
    Probe("idle_setup", "setup", access(1, 1, 10, 0xE1E1), access(0, 1, 10, 0xE1E1), {10: 0x7878, 11: 0x8787}),
]

BACKGROUND = 0x0000


def initial_memory(probes):
    memory = {row: BACKGROUND for row in range(16)}
    for probe in probes:
        memory.update(probe.memory)
    return memory


def outcome(memory, state):
    """(rows written, word read) of one access on memory."""
    if not state["EN"]:
        return {}, None
    if state["WE"]:
        return {state["ADDR"]: state["DIN"]}, None
    return {}, memory[state["ADDR"]]


def expectation(probes):
    """Final memory and the word due on DOUT after each probe, or None for no read."""
    memory = initial_memory(probes)
    reads = []
    for probe in probes:
        written, read = outcome(memory, probe.expected)
        memory.update(written)
        reads.append(read)
    return memory, reads


def judge(probes, final, dout):
    """Pass or fail of each probe from the final memory and DOUT after each edge.

    A probe passes when its own rows hold what its expected access leaves and,
    for a read, DOUT shows the expected word."""
    memory, reads = expectation(probes)
    verdicts = []
    for index, probe in enumerate(probes):
        rows = sorted(probe.memory)
        good = all(final[row] == memory[row] for row in rows)
        if reads[index] is not None:
            good = good and dout[index] == reads[index]
        verdicts.append(good)
    return verdicts


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

@dataclass
class Search:
    """Smallest offset that passes, by halving between low (fail) and high (pass).

    Neither bound is simulated. A search that never sees a pass ends at infinity,
    and one that never sees a fail ends at its smallest passing offset."""
    low: float = LOW
    high: float = HIGH
    passed: bool = False

    def next(self):
        return 0.5 * (self.low + self.high)

    def record(self, offset, good):
        if good:
            self.high = offset
            self.passed = True
        else:
            self.low = offset

    @property
    def result(self):
        return self.high if self.passed else math.inf


def bisect(trial, searches, steps=STEPS):
    """Run steps trials, each given one offset a search and returning a verdict a search."""
    for _ in range(steps):
        offsets = [search.next() for search in searches]
        for search, offset, good in zip(searches, offsets, trial(offsets)):
            search.record(offset, good)
    return [search.result for search in searches]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def level(state, pin):
    name = re.match(r"([A-Z]+)(\d*)$", pin)
    base, bit = name[1], name[2]
    if base in ("EN", "WE"):
        return state[base]
    return (state[base] >> int(bit)) & 1


def pin_changes(probes, offsets, pin):
    """(time, level) of one core-side pin, each change already past the mux delay."""
    changes = [(0.0, level(probes[0].before, pin))]
    for index, (probe, offset) in enumerate(zip(probes, offsets)):
        edge = edge_time(index)
        if index:
            changes.append((edge - PERIOD / 2, level(probe.before, pin)))
        change = edge + offset if probe.kind == "hold" else edge - offset
        changes.append((change + MUX_DELAY, level(probe.after, pin)))
    return changes


def pwl(changes):
    points, last = [], None
    for time, value in changes:
        if last is None:
            points.append((0.0, value))
        elif value != last:
            points += [(time, last), (time + EDGE, value)]
        last = value
    return "pwl(" + " ".join(f"{time * 1e12:.1f}p {'{vdd}' if value else 0}" for time, value in points) + ")"


PINS = ["EN", "WE", *(f"ADDR{bit}" for bit in range(4)), *(f"DIN{bit}" for bit in range(BITS))]


def cell(row, column):
    # the extracted column is flat, so a cell's node x/n is named x_n
    return f"xcore.xcolumn{column}.xcell{row}_q"


def saved(probes):
    rows = sorted(initial_memory(probes))
    return ["CLK", "xcore.xio.g", *(f"DOUT{bit}" for bit in range(BITS)),
            *(cell(row, column) for row in rows for column in range(BITS))]


def stop_time(probes):
    # The last probe holds no read, so the run ends once its write would be done.
    if outcome(initial_memory(probes), probes[-1].expected)[1] is not None:
        raise ValueError("the last probe must not read")
    return edge_time(len(probes) - 1) + 3e-9


def deck(header, netlist, pdk_root, wave, probes, offsets):
    lines = [
        "* setup and hold of the input pins",
        f'.include "{header}"',
        # The extracted column comes first: ngspice keeps the first definition of
        # a subcircuit and ignores the copy that the core includes.
        f'.include "{netlist}"',
        f'.include "{CORE}"',
        f'.include "{Path(pdk_root) / STDCELL}"',
        "",
        "* supplies",
        "vcore  VSUP 0 {vdd}",
        "vdrv   VDRV 0 {vdd}",
        "",
        "* clock and reset as in the macro bench",
        f"vclk   clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
        f"{(PERIOD / 2 - EDGE) * 1e12:.0f}p {PERIOD * 1e12:.0f}p)",
        "xclk   CLK clk_src VDRV 0 sg13g2_buf_4",
        f"vrst   rst_src 0 pwl(0 {{vdd}} {RESET_END * 1e12:.0f}p {{vdd}} {(RESET_END + EDGE) * 1e12:.0f}p 0)",
        "xrst   RST rst_src VDRV 0 sg13g2_buf_1",
        "",
        "* controller output buffers on the core supply",
    ]
    for pin in PINS:
        lines.append(f"v{pin.lower():6s} {pin.lower()}_src 0 {pwl(pin_changes(probes, offsets, pin))}")
        lines.append(f"xbuf_{pin.lower():6s} {pin} {pin.lower()}_src VSUP 0 sg13g2_buf_1")
    lines += [
        f"vcode  code_src 0 {'{vdd}' if CODE else 0}",
        f"xcode0 CODE0 code_src VSUP 0 sg13g2_buf_1",
        f"xcode1 CODE1 code_src VSUP 0 sg13g2_buf_1",
        "",
        "* core and DOUT loads",
        "xcore CLK RST EN WE ADDR0 ADDR1 ADDR2 ADDR3",
        "+ " + " ".join(f"DIN{bit}" for bit in range(BITS)),
        "+ CODE0 CODE1",
        "+ " + " ".join(f"DOUT{bit}" for bit in range(BITS)) + " VSUP 0 sram16x16_core",
    ]
    for bit in range(BITS):
        lines += [f"xload{bit} sense{bit} DOUT{bit} VDRV 0 sg13g2_inv_1", f"cload{bit} DOUT{bit} 0 20f"]

    lines += ["", "* stored words"]
    for row, word in sorted(initial_memory(probes).items()):
        for column in range(BITS):
            one = (word >> column) & 1
            q, qb = ("{vdd}", "0") if one else ("0", "{vdd}")
            lines.append(f".ic v({cell(row, column)})={q} v({cell(row, column)[:-1]}qb)={qb}")

    names = " ".join(saved(probes))
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {names}",
        f"tran 20p {stop_time(probes) * 1e9:.3f}n 0 20p",
        f"wrdata {wave} {names}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def word(values, threshold):
    return sum(1 << bit for bit, value in enumerate(values) if value > threshold)


def read_run(path, probes, vdd):
    """Clock edges, final memory and DOUT after each edge from one wave file."""
    wave = read_wave(path, saved(probes))
    time = wave["time"]
    if time[-1] < stop_time(probes) * 0.999:
        raise WaveError(f"{path}: the run stops at {time[-1] * 1e9:.3f} ns")
    edges = crossings(time, wave["CLK"], vdd / 2, "rise")
    if len(edges) != len(probes):
        raise WaveError(f"{path}: CLK rises {len(edges)} times, not {len(probes)}")
    final = {}
    for row in sorted(initial_memory(probes)):
        levels = [wave[cell(row, column)][-1] for column in range(BITS)]
        # A probe that breaks the pin rule can leave a cell half written, which
        # fails that probe rather than the run.
        if any(abs(value - vdd / 2) < vdd / 4 for value in levels):
            final[row] = None
            continue
        final[row] = word(levels, vdd / 2)
    dout = []
    for index in range(len(probes)):
        sample = min(edge_time(index) + READ_SAMPLE, time[-1])
        at = min(int(time.searchsorted(sample)), len(time) - 1)
        dout.append(word([wave[f"DOUT{bit}"][at] for bit in range(BITS)], vdd / 2))
    gate = crossings(time, wave["xcore.xio.g"], vdd / 2, "fall")
    closes = [float(gate[gate > edge][0]) - float(edge) if (gate > edge).any() else math.nan for edge in edges]
    return [float(edge) for edge in edges], final, dout, closes


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def base_seed(environment):
    return model.base_seed(environment, SEED)


class Runner:
    def __init__(self, folder, header, netlist, pdk_root, vdd, name):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.pdk_root, self.vdd, self.name = pdk_root, vdd, name
        self.count = 0
        self.edges = None
        self.closes = []

    def __call__(self, offsets):
        stem = f"{self.name}_{self.count}"
        self.count += 1
        header = self.folder / f"{self.name}_header.spice"
        header.write_text(self.header)
        wave = self.folder / f"{stem}_wave.txt"
        wave.unlink(missing_ok=True)
        sp = self.folder / f"{stem}.sp"
        sp.write_text(deck(header, self.netlist, self.pdk_root, wave.name, PROBES, offsets))
        log = self.folder / f"{stem}.log"
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", sp.name], cwd=self.folder, stdout=handle,
                                  stderr=subprocess.STDOUT)
        check_log(log.read_text(errors="replace"))
        if done.returncode != 0:
            raise RunError(f"ngspice exited with {done.returncode}; see {log}")
        edges, final, dout, closes = read_run(wave, PROBES, self.vdd)
        self.edges = edges
        self.closes += closes
        verdicts = judge(PROBES, final, dout)
        print(f"{stem}: " + " ".join(f"{probe.name}={offset * 1e12:.0f}p:{'pass' if good else 'fail'}"
                                     for probe, offset, good in zip(PROBES, offsets, verdicts)), file=sys.stderr)
        return verdicts


def pin_figures(probes, results, edges):
    """Hold and setup at the user pins against CLK at 50%, worst over the probes, in ps."""
    holds, setups = [], []
    for index, (probe, offset) in enumerate(zip(probes, results)):
        late = edges[index] - edge_time(index)
        if probe.kind == "hold":
            holds.append(offset - late)
        else:
            setups.append(offset + late)
    return max(holds) * 1e12, max(setups) * 1e12


def measure_one(folder, header, netlist, pdk_root, vdd, name):
    runner = Runner(folder, header, netlist, pdk_root, vdd, name)
    results = bisect(runner, [Search() for _ in PROBES])
    hold, setup = pin_figures(PROBES, results, runner.edges)
    close = max(value for value in runner.closes if math.isfinite(value)) if runner.closes else math.nan
    for probe, value in zip(PROBES, results):
        print(f"{name} {probe.name} ({', '.join(probe.pins)}): {value * 1e12:.0f} ps", file=sys.stderr)
    return hold, setup, close * 1e12, runner.count


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        header = with_mismatch(Path(os.environ["SIGNOFF_HEADER"]).read_text())
        pdk_root = os.environ["PDK_ROOT"]
        seed = base_seed(os.environ)
        if ".subckt" not in netlist.read_text().lower():
            raise RunError(f"{netlist} holds no subcircuit")

        # every sample at the corner's own temperature and at -20 C, one folder a worker
        hot = float(os.environ["SIGNOFF_TEMP"])
        jobs = []
        for temp in sorted({COLD, hot}):
            for sample in range(SAMPLES):
                name = f"pin_{'m' if temp < 0 else ''}{abs(temp):g}c_{sample}"
                work = folder / name
                work.mkdir(exist_ok=True)
                text = with_seed(at_temperature(header, temp), seed + sample)
                jobs.append((work, text, netlist, pdk_root, vdd, name))
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            done = list(pool.map(lambda job: measure_one(*job), jobs))
        holds, setups, closes, counts = zip(*done)
        runs = sum(counts)
    except (KeyError, OSError, ValueError, RunError) as error:
        print(f"error: pin timing: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    values = {
        "hold_ps": max(holds),
        "hold_core_ps": max(holds) + MUX_DELAY * 1e12,
        "setup_ps": max(setups),
        "latch_close_ps": max(closes),
        "runs": runs,
    }
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
