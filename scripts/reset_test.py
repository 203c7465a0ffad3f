#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reset_test.py    Icarus reset test of batt_controller
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "rtl" / "batt_controller.sv", ROOT / "benches" / "reset_test.sv")
FIGURES = ("unknown_outputs", "samples", "releases", "failed_calibrations")
LAST_LINE = "reset test finished"


class RunError(RuntimeError):
    """A compilation or simulation that failed or left no usable output."""


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

RUN = re.compile(r"run (\d+): (\d+) unknown bits in (\d+) samples, (\d+) releases, "
                 r"calibration (ended|did not end)")
FIGURE = re.compile(r"(\w+) = (\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


def figures(text):
    """The bench's totals, checked against its lines for each run."""
    runs, found, finished = {}, {}, False
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        if finished:
            raise RunError(f"line after the end of the bench: {line!r}")
        if line == LAST_LINE:
            finished = True
        elif match := RUN.fullmatch(line):
            index = int(match[1])
            if index in runs:
                raise RunError(f"run {index} reported twice")
            runs[index] = (int(match[2]), int(match[3]), int(match[4]), match[5] != "ended")
        elif (match := FIGURE.fullmatch(line)) and match[1] in FIGURES:
            if match[1] in found:
                raise RunError(f"{match[1]} printed twice")
            found[match[1]] = int(match[2])
        else:
            raise RunError(f"unread line: {line!r}")

    if not finished:
        raise RunError("the bench did not reach its end")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RunError("no figure " + ", ".join(missing))
    if not runs or sorted(runs) != list(range(len(runs))):
        raise RunError("the runs are not numbered from 0 without a gap")

    totals = dict(zip(FIGURES, (sum(column) for column in zip(*runs.values()))))
    for name in FIGURES:
        if totals[name] != found[name]:
            raise RunError(f"{name} is {found[name]} but its runs add up to {totals[name]}")
    if any(samples == 0 or releases == 0 for _, samples, releases, _ in runs.values()):
        raise RunError("a run sampled nothing or never released its reset")
    return found


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(command, log):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise RunError(f"{command[0]} exited {status}:\n" + Path(log).read_text(errors="replace")[-3000:])


def reset_test(out, sources=SOURCES):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not installed")
    out.mkdir(parents=True, exist_ok=True)
    image = out / "reset_test.vvp"
    image.unlink(missing_ok=True)

    run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], out / "reset_test_compile.log")
    run(["vvp", "-n", str(image)], out / "reset_test.log")
    return figures((out / "reset_test.log").read_text())


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset").resolve()
    found = reset_test(out)
    for name in FIGURES:
        print(f"{name} = {found[name]}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"reset_test: {error}", file=sys.stderr)
        sys.exit(1)
