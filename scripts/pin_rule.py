#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pin_rule.py    every pin probe once at the pin rule
# ------------------------------------------------------------------------------

import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import crossings, read_wave  # noqa: E402
from model import with_seed  # noqa: E402
from pin_timing import (COLD, CORE, EDGE, FIRST_EDGE, PERIOD, PROBES, RESET_END, STDCELL, WORKERS,  # noqa: E402
                        Runner, base_seed, edge_time)
from write_margin import RunError, at_temperature, check_log, with_mismatch  # noqa: E402

HOLD = 0.3e-9
SETUP = 0.5e-9

# The clock deck and the probe deck draw the CLK buffer's mismatch apart, so
# their edges may differ by a little. Beyond this the probe deck is not at the rule.
EDGE_TOLERANCE = 2e-12


# ------------------------------------------------------------------------------
# Clock edge at the CLK pin
# ------------------------------------------------------------------------------

def clock_deck(header, pdk_root, wave):
    """The CLK pin as in the probe deck, loaded by the core's own timing control."""
    end = FIRST_EDGE + PERIOD / 2
    return "\n".join([
        "* CLK pin edge of the pin-rule bench",
        f'.include "{header}"',
        f'.include "{CORE}"',
        f'.include "{Path(pdk_root) / STDCELL}"',
        "",
        "* supplies",
        "vcore  VSUP 0 {vdd}",
        "vdrv   VDRV 0 {vdd}",
        "",
        "* clock and reset as in the probe deck",
        f"vclk   clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
        f"{(PERIOD / 2 - EDGE) * 1e12:.0f}p {PERIOD * 1e12:.0f}p)",
        "xclk   CLK clk_src VDRV 0 sg13g2_buf_4",
        f"vrst   rst_src 0 pwl(0 {{vdd}} {RESET_END * 1e12:.0f}p {{vdd}} {(RESET_END + EDGE) * 1e12:.0f}p 0)",
        "xrst   RST rst_src VDRV 0 sg13g2_buf_1",
        "",
        "* timing control with its other inputs idle",
        "xtiming CLK RST 0 0 0 0 sae pch_b wl_en dwl rpch_b we_en lat_open sae_en read VSUP 0 timing_control",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save CLK",
        f"tran 20p {end * 1e9:.3f}n 0 20p",
        f"wrdata {wave} CLK",
        ".endc",
        ".end",
    ]) + "\n"


def clock_late(folder, name, header, pdk_root, vdd):
    """CLK at 50% at the pin, less the start of the source's first edge."""
    wave = folder / f"{name}_clock_wave.txt"
    wave.unlink(missing_ok=True)
    sp = folder / f"{name}_clock.sp"
    sp.write_text(clock_deck(header, pdk_root, wave.name))
    log = folder / f"{name}_clock.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", sp.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    check_log(log.read_text(errors="replace"))
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode}; see {log}")
    values = read_wave(wave, ["CLK"])
    edges = crossings(values["time"], values["CLK"], vdd / 2, "rise")
    if len(edges) != 1:
        raise RunError(f"{log}: CLK rises {len(edges)} times in the clock deck, not once")
    return float(edges[0]) - FIRST_EDGE


# ------------------------------------------------------------------------------
# Probe deck
# ------------------------------------------------------------------------------

def rule_offsets(late):
    """Source offsets that put each change exactly at the rule against CLK at 50%."""
    return [HOLD + late if probe.kind == "hold" else SETUP - late for probe in PROBES]


def check_edges(name, edges, late):
    """Stops when a CLK edge of the probe deck is off the clock deck's by more than the tolerance."""
    measured = [edge - edge_time(index) for index, edge in enumerate(edges)]
    if any(abs(value - late) > EDGE_TOLERANCE for value in measured):
        raise RunError(f"{name}: CLK in the probe deck lags its source by "
                       f"{', '.join(f'{value * 1e12:.1f}' for value in measured)} ps, "
                       f"the clock deck by {late * 1e12:.1f} ps")


def run_at_rule(folder, header_text, netlist, pdk_root, vdd, name):
    header = folder / f"{name}_header.spice"
    header.write_text(header_text)
    late = clock_late(folder, name, header, pdk_root, vdd)

    runner = Runner(folder, header_text, netlist, pdk_root, vdd, name)
    verdicts = runner(rule_offsets(late))
    check_edges(name, runner.edges, late)

    for probe, good in zip(PROBES, verdicts):
        print(f"{name} {probe.name} ({', '.join(probe.pins)}): {'pass' if good else 'fail'}", file=sys.stderr)
    return verdicts, late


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

        # one deck at the corner's own temperature and one at -20 C, sample 0 of the bisection
        hot = float(os.environ["SIGNOFF_TEMP"])
        jobs = []
        for temp in sorted({COLD, hot}):
            name = f"rule_{'m' if temp < 0 else ''}{abs(temp):g}c"
            work = folder / name
            work.mkdir(exist_ok=True)
            jobs.append((work, with_seed(at_temperature(header, temp), seed), netlist, pdk_root, vdd, name))
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            done = list(pool.map(lambda job: run_at_rule(*job), jobs))
    except (KeyError, OSError, ValueError, RunError) as error:
        print(f"error: pin rule: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    failed = sum(not good for verdicts, _ in done for good in verdicts)
    values = {
        "failed_probes": failed,
        "probes": sum(len(verdicts) for verdicts, _ in done),
        "clock_late_ps": max(late for _, late in done) * 1e12,
        "cpu_minutes": (usage.ru_utime + usage.ru_stime) / 60,
    }
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
