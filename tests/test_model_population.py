# ------------------------------------------------------------------------------
# test_model_population.py    parser and known answers of the model run
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "tests" / "cases" / "model_params_typical.txt"
ZERO = ROOT / "tests" / "cases" / "model_history_zero.txt"
sys.path.insert(0, str(ROOT / "scripts"))

from model_population import PopulationError, parse_output, run_population  # noqa: E402

GOOD = """\
macros = 5
uncalibrated = 1
read_failures = 3
code_count_0 = 0
code_count_1 = 2
code_count_2 = 1
code_count_3 = 2
model_sae_ps_0 = 902.200
model_sae_ps_1 = 1072.600
model_sae_ps_2 = 1243.400
model_sae_ps_3 = 1397.300
model_dv_mv_0 = 24.100
model_dv_mv_1 = 76.900
model_dv_mv_2 = 128.300
model_dv_mv_3 = 174.600
nominal_code = 1
"""


def typical():
    values = {}
    for line in TYPICAL.read_text().splitlines():
        line = line.split("#")[0].split()
        if line:
            values[line[0]] = float(line[1])
    return values


def write_params(path, **changes):
    values = typical()
    values.update(changes)
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return path


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def test_parse_known_output():
    figures = parse_output("VCD info: ignored\n" + GOOD, macros=5)
    assert figures["macros"] == 5
    assert figures["uncalibrated"] == 1
    assert figures["read_failures"] == 3
    assert [figures[f"code_count_{code}"] for code in range(4)] == [0, 2, 1, 2]
    assert figures["model_sae_ps"] == [902.2, 1072.6, 1243.4, 1397.3]
    assert figures["model_dv_mv"] == [24.1, 76.9, 128.3, 174.6]
    assert figures["nominal_code"] == 1


@pytest.mark.parametrize("name", ["macros", "read_failures", "code_count_2", "model_sae_ps_3", "model_dv_mv_0",
                                  "nominal_code"])
def test_missing_line_fails(name):
    text = "".join(line + "\n" for line in GOOD.splitlines() if not line.startswith(name + " "))
    with pytest.raises(PopulationError, match="missing"):
        parse_output(text)


@pytest.mark.parametrize("bad", ["read_failures = many", "read_failures = 3.5", "read_failure = 0",
                                 "model_sae_ps_1 = 10x", "uncalibrated = 1 2"])
def test_garbled_line_fails(bad):
    text = GOOD.replace("read_failures = 3\n", bad + "\n") if bad.startswith("read_failure") \
        else GOOD + bad + "\n"
    with pytest.raises(PopulationError):
        parse_output(text)


def test_histogram_must_add_up():
    with pytest.raises(PopulationError, match="histogram"):
        parse_output(GOOD.replace("code_count_3 = 2", "code_count_3 = 1"))


def test_macro_count_must_match():
    with pytest.raises(PopulationError, match="asked for"):
        parse_output(GOOD, macros=1000)


# ------------------------------------------------------------------------------
# Model runs with known answers
# ------------------------------------------------------------------------------

def test_sae_delay_is_the_sum_of_the_stages(tmp_path):
    values = typical()
    figures = run_population(TYPICAL, ZERO, tmp_path, macros=2, seed=1)
    for code in range(4):
        expected = (values["t_clk_dwl_ps"] + values["t_dwl_rdet_ps"] + values[f"t_rdet_tap_ps_{code}"]
                    + values["t_tap_sae_ps"])
        assert figures["model_sae_ps"][code] == pytest.approx(expected, abs=0.01)


def test_differential_is_slew_times_window(tmp_path):
    values = typical()
    figures = run_population(TYPICAL, ZERO, tmp_path, macros=1, seed=1)
    for code in range(4):
        window = (values["t_clk_dwl_ps"] + values["t_dwl_rdet_ps"] + values[f"t_rdet_tap_ps_{code}"]
                  + values["t_tap_sae_ps"] - values["t_clk_wl_ps"] - values["t_dead_ps"])
        assert figures["model_dv_mv"][code] == pytest.approx(values["slew_mv_ps"] * max(window, 0), abs=0.01)


def test_nominal_macro_keeps_code_1(tmp_path):
    figures = run_population(TYPICAL, ZERO, tmp_path, macros=1, seed=1)
    assert figures["nominal_code"] == 1


def test_nominal_macro_without_a_passing_code(tmp_path):
    params = write_params(tmp_path / "params.txt", offset_mean_mv=1000)
    figures = run_population(params, ZERO, tmp_path, macros=1, seed=1)
    assert figures["nominal_code"] == -1


def test_nominal_population_keeps_code_1(tmp_path):
    params = write_params(tmp_path / "params.txt", offset_sigma_mv=0, cell_sigma_rel=0,
                          replica_sigma_ps=0, flip_sigma_ps=0)
    figures = run_population(params, ZERO, tmp_path, macros=4, seed=3)
    assert figures["code_count_1"] == 4
    assert figures["uncalibrated"] == 0
    assert figures["read_failures"] == 0


def test_offset_between_codes_1_and_2_gives_code_3(tmp_path):
    # 100 mV sits between the typical 77 mV at code 1 and 128 mV at code 2
    params = write_params(tmp_path / "params.txt", offset_mean_mv=100, offset_sigma_mv=0,
                          cell_sigma_rel=0, replica_sigma_ps=0)
    figures = run_population(params, ZERO, tmp_path, macros=3, seed=2)
    assert figures["code_count_3"] == 3
    assert figures["uncalibrated"] == 0


def test_unwritable_cells_fail_every_code(tmp_path):
    values = typical()
    params = write_params(tmp_path / "params.txt", write_window_ps=values["flip_mean_ps"] - 10)
    figures = run_population(params, ZERO, tmp_path, macros=3, seed=1)
    assert figures["uncalibrated"] == 3
    assert figures["code_count_3"] == 3
    assert figures["read_failures"] > 0


def test_same_seed_same_macros(tmp_path):
    first = run_population(TYPICAL, ZERO, tmp_path / "first", macros=30, seed=7)
    second = run_population(TYPICAL, ZERO, tmp_path / "second", macros=30, seed=7)
    assert first == second


# ------------------------------------------------------------------------------
# Broken parameter files
# ------------------------------------------------------------------------------

def test_missing_parameter_fails(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("".join(line + "\n" for line in TYPICAL.read_text().splitlines()
                              if not line.startswith("noise_mv")))
    with pytest.raises(PopulationError, match="noise_mv"):
        run_population(params, ZERO, tmp_path, macros=1)


@pytest.mark.parametrize("bad", ["noise_mv 0.5x", "noise_mv", "noise_mv half", "noise_mv 0.5 0.6",
                                 "noise_volts 0.5"])
def test_garbled_parameter_fails(tmp_path, bad):
    params = tmp_path / "params.txt"
    params.write_text(TYPICAL.read_text().replace("noise_mv             0.5", bad))
    assert bad in params.read_text()
    with pytest.raises(PopulationError):
        run_population(params, ZERO, tmp_path, macros=1)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(PopulationError):
        run_population(tmp_path / "none.txt", ZERO, tmp_path, macros=1)


# ------------------------------------------------------------------------------
# Bitline history
# ------------------------------------------------------------------------------

def write_history(path, same=0.0, opposite=0.0):
    lines = [f"history_same_mv_{code} {same}" for code in range(4)]
    lines += [f"history_opposite_mv_{code} {opposite}" for code in range(4)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_history_leaves_the_nominal_differential(tmp_path):
    history = write_history(tmp_path / "history.txt", same=5.0, opposite=-20.0)
    plain = run_population(TYPICAL, ZERO, tmp_path / "plain", macros=1, seed=1)
    with_history = run_population(TYPICAL, history, tmp_path / "history", macros=1, seed=1)
    assert with_history["model_dv_mv"] == plain["model_dv_mv"]


def test_history_against_the_read_fails_reads(tmp_path):
    # the march reads 1 descending, each read after a read of the same data
    params = write_params(tmp_path / "params.txt", offset_sigma_mv=0, cell_sigma_rel=0,
                          replica_sigma_ps=0, flip_sigma_ps=0)
    history = write_history(tmp_path / "history.txt", same=-1000.0, opposite=-1000.0)
    figures = run_population(params, history, tmp_path, macros=2, seed=1)
    plain = run_population(params, ZERO, tmp_path / "plain", macros=2, seed=1)
    assert plain["uncalibrated"] == 0
    assert figures["uncalibrated"] + figures["read_failures"] > 0


def test_missing_history_file_fails(tmp_path):
    with pytest.raises(PopulationError):
        run_population(TYPICAL, tmp_path / "none.txt", tmp_path, macros=1)


@pytest.mark.parametrize("bad", ["history_same_mv_4 1", "history_same_mv_0 x", "history_same_mv_0 1 2"])
def test_garbled_history_fails(tmp_path, bad):
    history = write_history(tmp_path / "history.txt")
    history.write_text(history.read_text() + bad + "\n")
    with pytest.raises(PopulationError):
        run_population(TYPICAL, history, tmp_path, macros=1)
