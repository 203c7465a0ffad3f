#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# controller_bench.py    controller cases against the model
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_population import ROOT, PopulationError, compile_bench, run  # noqa: E402

BENCH = "benches/controller_bench.sv"
PARAMS = ROOT / "tests" / "cases" / "model_params_typical.txt"

CASE = re.compile(r"^case (\S.*?)\s+(passed|FAILED)\s+(.*)$")
SUMMARY = re.compile(r"^summary cases (\d+) failures (\d+)$")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Output parser
# ------------------------------------------------------------------------------

def parse_output(text):
    """Cases of one bench run as (name, passed, detail), checked against its summary line."""
    cases = []
    summary = None
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith("case"):
            match = CASE.match(line)
            if not match:
                raise BenchError(f"garbled case line: {line!r}")
            name, result, detail = match.groups()
            cases.append((name, result == "passed", detail.strip()))
        elif line.startswith("summary"):
            match = SUMMARY.match(line)
            if not match:
                raise BenchError(f"garbled summary line: {line!r}")
            if summary is not None:
                raise BenchError("summary printed twice")
            summary = (int(match.group(1)), int(match.group(2)))

    if summary is None:
        raise BenchError("no summary line, so the bench did not finish")
    failed = sum(1 for _, passed, _ in cases if not passed)
    if summary != (len(cases), failed):
        raise BenchError(f"summary says {summary[0]} cases and {summary[1]} failures, "
                         f"the case lines {len(cases)} and {failed}")
    if not cases:
        raise BenchError("no case was run")
    return cases


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_bench(workdir, params=PARAMS):
    params = Path(params).resolve()
    if not params.is_file():
        raise BenchError(f"no model parameter file {params}")
    try:
        binary = compile_bench(workdir, BENCH, "controller_bench")
        output = run(["vvp", "-n", str(binary), f"+params={params}"], "vvp")
    except PopulationError as error:
        raise BenchError(str(error)) from None
    (Path(workdir) / "controller_bench.log").write_text(output)
    return parse_output(output)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "controller_bench"))
    try:
        cases = run_bench(workdir)
    except BenchError as error:
        print(f"controller_bench: {error}", file=sys.stderr)
        return 1

    width = max(len(name) for name, _, _ in cases)
    for name, passed, detail in cases:
        print(f"case  {name:<{width}}  {'passed' if passed else 'FAILED'}  {detail}")
    print(f"cases = {len(cases)}")
    print(f"failures = {sum(1 for _, passed, _ in cases if not passed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
