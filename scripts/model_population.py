#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_population.py    seeded model macros through the controller
# ------------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

MODEL_SOURCES = [
    "rtl/batt_controller.sv",
    "rtl/model/model_random.sv",
    "rtl/model/model_params.sv",
    "rtl/model/model_timing.sv",
    "rtl/model/model_column.sv",
    "rtl/model/sram16x16_model.sv",
]
BENCH = "benches/model_population.sv"
ZERO_HISTORY = ROOT / "tests" / "cases" / "model_history_zero.txt"

CODES = 4
COUNTS = ["macros", "uncalibrated", "read_failures", "nominal_code"] + [f"code_count_{code}" for code in range(CODES)]
DELAYS = [f"model_sae_ps_{code}" for code in range(CODES)]
DIFFERENTIALS = [f"model_dv_mv_{code}" for code in range(CODES)]

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class PopulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Output parser
# ------------------------------------------------------------------------------

def parse_output(text, macros=None):
    """Figures of one population run. Every figure must appear once and parse."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if " = " not in line:
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) not in COUNTS + DELAYS + DIFFERENTIALS:
            raise PopulationError(f"garbled figure line: {line!r}")
        name, text_value = match.groups()
        if name in values:
            raise PopulationError(f"{name} printed twice")
        try:
            values[name] = int(text_value) if name in COUNTS else float(text_value)
        except ValueError:
            raise PopulationError(f"garbled value of {name}: {text_value!r}") from None

    missing = [name for name in COUNTS + DELAYS + DIFFERENTIALS if name not in values]
    if missing:
        raise PopulationError(f"missing figures: {', '.join(missing)}")

    histogram = [values[f"code_count_{code}"] for code in range(CODES)]
    if sum(histogram) != values["macros"]:
        raise PopulationError(f"code histogram sums to {sum(histogram)}, not {values['macros']} macros")
    if macros is not None and values["macros"] != macros:
        raise PopulationError(f"{values['macros']} macros run, {macros} asked for")

    figures = {name: values[name] for name in COUNTS}
    figures["model_sae_ps"] = [values[name] for name in DELAYS]
    figures["model_dv_mv"] = [values[name] for name in DIFFERENTIALS]
    return figures


# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

def run(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise PopulationError(f"{what}: {error}") from None
    if result.returncode != 0:
        raise PopulationError(f"{what} exited {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def compile_bench(workdir, bench=BENCH, name="model_population"):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    binary = workdir / f"{name}.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES + [bench]]
    run(["iverilog", "-g2012", "-o", str(binary)] + sources, "iverilog")
    return binary


def run_population(params_path, history_path, workdir, macros=1000, seed=1):
    params_path = Path(params_path).resolve()
    history_path = Path(history_path).resolve()
    if not params_path.is_file():
        raise PopulationError(f"no model parameter file {params_path}")
    if not history_path.is_file():
        raise PopulationError(f"no bitline history file {history_path}")
    binary = compile_bench(workdir)
    output = run(["vvp", "-n", str(binary), f"+params={params_path}", f"+history={history_path}",
                  f"+macros={macros}", f"+seed={seed}"], "vvp")
    (Path(workdir) / "model_population.log").write_text(output)
    return parse_output(output, macros)


def main():
    parser = argparse.ArgumentParser(description="Run seeded model macros through batt_controller.")
    parser.add_argument("params", help="model parameter file of one corner")
    parser.add_argument("--history", default=str(ZERO_HISTORY),
                        help="bitline history file of the same corner (default: a full precharge after every read)")
    parser.add_argument("--macros", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workdir", default=str(ROOT / "build" / "model_population"))
    arguments = parser.parse_args()

    try:
        figures = run_population(arguments.params, arguments.history, arguments.workdir, arguments.macros,
                                 arguments.seed)
    except PopulationError as error:
        print(f"model_population: {error}", file=sys.stderr)
        return 1

    for name in COUNTS:
        print(f"{name} = {figures[name]}")
    for code, delay in enumerate(figures["model_sae_ps"]):
        print(f"model_sae_ps_{code} = {delay:.3f}")
    for code, differential in enumerate(figures["model_dv_mv"]):
        print(f"model_dv_mv_{code} = {differential:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
