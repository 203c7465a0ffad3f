# ------------------------------------------------------------------------------
# test_model.py    known answers for the model's block measurements
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402
from measure import WaveError  # noqa: E402
from model import (HISTORY, PARAMETERS, Column, RunError, base_seed, block_delays, deck_checks, decisions,  # noqa: E402
                   dv_error_ratio, edge, error_pct, model_sigma, figures, fill, gates_on, input_stage, inside, linear_fit, noise_total,
                   read_parameters, sae_error_pct, sample_times, sense_subcircuit, slice_subcircuit, spice_number,
                   spread, threshold, with_seed, write_parameters, read_history, write_history,
                   ladder_history)

VDD = 1.2
STEP = 1e-12


def ramp(time, start, low, high, edge_time=50e-12):
    return low + (high - low) * np.clip((time - start) / edge_time, 0, 1)


# ------------------------------------------------------------------------------
# Header and seed
# ------------------------------------------------------------------------------

def test_seed_is_replaced():
    header = "* tt\n.option seed=1 reltol=1e-3 method=trap klu\n.temp 25\n"
    assert ".option seed=12 reltol=1e-3" in with_seed(header, 12)
    assert "seed=1 " not in with_seed(header, 12)


def test_seed_is_added_when_missing():
    assert with_seed("* tt\n.temp 25\n", 5).splitlines()[-1] == ".option seed=5"


def test_seed_from_the_environment():
    assert base_seed({}) == model.SEED
    assert base_seed({"SIGNOFF_SEED": ""}) == model.SEED
    assert base_seed({"SIGNOFF_SEED": "17"}) == 17
    with pytest.raises(RunError):
        base_seed({"SIGNOFF_SEED": "x1"})


# ------------------------------------------------------------------------------
# Extracted column
# ------------------------------------------------------------------------------

COLUMN = """* extracted
.subckt column BL BLB WL0 WL1 PCH_B SAE SO SOB VDD VSS
X0 BL WL1 xcell1_q VSS sg13_lv_nmos w=0.15u l=2u
X1 xcell0_q WL0 BL VSS sg13_lv_nmos w=0.15u l=2u
X2 SO SAE BL VDD sg13_lv_pmos w=0.8u l=0.13u
X3 SOB SAE BLB VDD sg13_lv_pmos w=0.8u l=0.13u
X4 xsense_tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u
X5 SO SOB xsense_tail VSS sg13_lv_nmos w=1u l=0.2u
X6 SOB SO xsense_tail VSS sg13_lv_nmos w=1u l=0.2u
X7 VDD SOB SO VDD sg13_lv_pmos w=0.3u l=0.2u
X8 VDD SO SOB VDD sg13_lv_pmos w=0.3u l=0.2u
X9 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.2u
X10 VDD PCH_B BL VDD sg13_lv_pmos w=0.5u l=0.13u
Cw0 BL VSS 6f
Cw1 BL SO 1.2f
Cw2 BL PCH_B 0.8f
Cw3 SO xcell1_q 0.5f
Cw4 WL1 xcell1_q 2e-16
.ends column
"""


def test_spice_numbers():
    assert spice_number("1.5f") == pytest.approx(1.5e-15)
    assert spice_number("3.4881e-16") == pytest.approx(3.4881e-16)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("0.2u") == pytest.approx(2e-7)
    with pytest.raises(RunError):
        spice_number("f1.5")


def test_total_capacitance_of_a_net():
    column = Column(COLUMN)
    assert column.total("BL") == pytest.approx(8.0e-15)
    assert column.total("SO") == pytest.approx(1.7e-15)
    assert column.total("WL1") == pytest.approx(0.2e-15)


def test_sense_amplifier_is_carved_with_its_loads():
    text = sense_subcircuit(Column(COLUMN))
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert [name for name in names if name.startswith("X")] == ["X2", "X3", "X4", "X5", "X6", "X7", "X8"]
    # coupling within the amplifier stays, a cap to a dropped net goes to VSS
    assert "Cw1 BL SO 1.2e-15" in text
    assert "Cw2 BL VSS 8e-16" in text
    assert "Cw3 SO VSS 5e-16" in text
    assert "Cw4" not in text


def test_sense_amplifier_missing_is_an_error():
    without = "\n".join(line for line in COLUMN.splitlines() if "SAE" not in line or line.startswith(".subckt"))
    with pytest.raises(RunError):
        sense_subcircuit(Column(without))


def test_slice_keeps_only_the_far_cell():
    column = Column(COLUMN.replace("xcell1_q", "xcell15_q"))
    text = slice_subcircuit(column)
    assert "xcell15_q" in text
    assert "xcell0_q" not in text
    assert "X9 " not in text
    assert text.splitlines()[0] == ".subckt column_slice BL BLB WL0 WL1 PCH_B SAE SO SOB VDD VSS"


def test_garbled_column_is_refused():
    with pytest.raises(RunError):
        Column(COLUMN.replace("Cw0 BL VSS 6f", "Cw0 BL VSS"))
    with pytest.raises(RunError):
        Column(COLUMN.replace(".ends column", ""))
    with pytest.raises(RunError):
        Column(COLUMN.replace("subckt column", "subckt other"))


LATCH = """.subckt out_latch SO SOB SAE Q VDD VSS
*.PININFO SO:I SOB:I SAE:I Q:O VDD:B VSS:B
XMP1 VDD SO SOX VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN1 SOX SO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP2 VDD SOB SOBX VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN2 SOBX SOB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN3 SB SAE X1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN4 X1 SOBX VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN5 S SAE X0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN6 X0 SOX VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP5 VDD SB S VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
"""


def test_input_stage_of_the_output_latch():
    text = input_stage(Column(LATCH, "out_latch"))
    lines = text.splitlines()
    assert lines[0] == ".subckt latch_input SO SOB VDD VSS"
    assert [line.split()[0] for line in lines[1:-1]] == ["XMP1", "XMN1", "XMP2", "XMN2", "XMN4", "XMN6"]
    assert "XMN4 VSS SOBX VSS VSS" in text


def test_sae_gates_of_the_output_latch():
    text = gates_on(Column(LATCH, "out_latch"), "SAE", "latch_sae")
    assert [line.split()[0] for line in text.splitlines()[1:-1]] == ["XMN3", "XMN5"]
    with pytest.raises(RunError):
        gates_on(Column(LATCH, "out_latch"), "CLK", "latch_clk")


# ------------------------------------------------------------------------------
# Timing path
# ------------------------------------------------------------------------------

def test_edge_after_a_start():
    time = np.arange(0, 2e-9, STEP)
    values = ramp(time, 0.2e-9, 0, VDD) - ramp(time, 0.8e-9, 0, VDD) + ramp(time, 1.4e-9, 0, VDD)
    assert edge(time, values, VDD / 2, "rise", 0) == pytest.approx(0.225e-9, abs=1e-15)
    assert edge(time, values, VDD / 2, "rise", 0.5e-9) == pytest.approx(1.425e-9, abs=1e-15)
    assert edge(time, values, VDD / 2, "fall", 0) == pytest.approx(0.825e-9, abs=1e-15)
    with pytest.raises(WaveError):
        edge(time, values, VDD / 2, "fall", 0.9e-9)


def test_block_delays_add_up():
    values = {"t_clk_dwl_ps": 480, "t_dwl_rdet_ps": 250, "t_tap_sae_ps": 190}
    values |= {f"t_rdet_tap_ps_{code}": tap for code, tap in enumerate([140, 310, 480, 650])}
    assert block_delays(values) == pytest.approx([1060, 1230, 1400, 1570])


def test_event_outside_its_window_is_refused():
    inside("SAE", 1.5e-9, 1e-9, 2e-9)
    with pytest.raises(WaveError):
        inside("SAE", -1.0, 1e-9, 2e-9)
    with pytest.raises(WaveError):
        inside("SAE", 2.5e-9, 1e-9, 2e-9)


# ------------------------------------------------------------------------------
# Filled decks
# ------------------------------------------------------------------------------

def test_fill_writes_out_project_includes_and_sets_parameters_last(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench.sp    test deck\n.include spice/delay_line.sp\n"
                    ".include $PDK_ROOT/kit/cells.spice\n.param vdd=1.2\n.control\ntran 1p 1n\n.endc\n.end\n")
    kit = tmp_path / "pdk" / "kit"
    kit.mkdir(parents=True)
    (kit / "cells.spice").write_text("")
    text = fill(deck, tmp_path / "header.spice", [tmp_path / "cells.spice"], {"vdd": 1.08, "cwl": 2e-15},
                str(tmp_path / "pdk"))
    lines = text.splitlines()
    assert lines[0] == "* bench.sp    test deck"
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert lines[2] == f'.include "{tmp_path / "cells.spice"}"'
    assert ".subckt delay_line RDET READ CODE0 CODE1 SAE_EN FIRE SAE VDD VSS" in lines
    assert f'.include "{kit / "cells.spice"}"' in lines
    assert not any("spice/delay_line.sp" in line and line.startswith(".include") for line in lines)
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert lines[-2] == ".param vdd=1.08 cwl=2e-15"
    assert lines[-1] == ".end"


def test_fill_refuses_a_missing_include_or_end(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.include spice/none.sp\n.control\n.endc\n.end\n")
    with pytest.raises(RunError):
        fill(deck, tmp_path / "h", [], {}, str(tmp_path))
    deck.write_text("* bench\n.control\n.endc\n")
    with pytest.raises(RunError):
        fill(deck, tmp_path / "h", [], {}, str(tmp_path))


def test_deck_checks_after_the_run_are_set_apart():
    log = ("Warning: redefinition of .subckt inv_1, ignored\nNo. of Data Rows : 1475\nt_sae0 = 3.7e-09\n"
           "Error: measure  t_q3  when(WHEN) : out of interval\nError: t_q3 at -1 s is outside the code-3 read\n")
    rest, failed = deck_checks(log)
    assert failed == ["Error: measure  t_q3  when(WHEN) : out of interval",
                      "Error: t_q3 at -1 s is outside the code-3 read"]
    assert "Error" not in rest and "t_sae0 = 3.7e-09" in rest


def test_a_stopped_run_is_not_a_deck_check():
    log = "Error: no such model\n"
    assert deck_checks(log) == (log, [])
    log = "No. of Data Rows : 10\nError: timestep too small\n"
    rest, failed = deck_checks(log)
    assert failed == [] and "timestep too small" in rest


def test_figures_are_read_by_name():
    log = "t_sae0              =  3.754611e-09 targ= 1\ndv0_mv = 2.500616e+01\nTEMP = 25\n"
    assert figures(log, ["t_sae0", "dv0_mv"]) == {"t_sae0": pytest.approx(3.754611e-9), "dv0_mv": 25.00616}
    with pytest.raises(RunError):
        figures(log, ["dv1_mv"])


# ------------------------------------------------------------------------------
# Bitline slew
# ------------------------------------------------------------------------------

def test_a_falling_differential_is_refused():
    time = np.arange(0, 2e-9, STEP)
    with pytest.raises(WaveError):
        linear_fit(time, -0.3e9 * time, 0.5e-9, 1.0e-9)


def test_a_fit_outside_the_run_is_refused():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(WaveError):
        linear_fit(time, 0.3e9 * time, 0.5e-9, 1.5e-9)


# ------------------------------------------------------------------------------
# Sense-amplifier staircase
# ------------------------------------------------------------------------------

def test_threshold_of_a_known_staircase():
    levels = [-100, -50, -8, -4, 0, 4, 8, 50, 100]
    assert threshold(levels, [level > 5 for level in levels]) == 6
    assert threshold(levels, [level > -6 for level in levels]) == -6


def test_threshold_in_any_order_of_levels():
    levels = [8, -4, 100, 0, -100, 4]
    assert threshold(levels, [level > 2 for level in levels]) == 2


def test_threshold_sign_follows_the_decisions():
    levels = [-8, -4, 0, 4, 8]
    assert threshold(levels, [False, False, False, True, True]) == 2
    assert threshold(levels, [False, True, True, True, True]) == -6


def test_threshold_out_of_range_or_garbled_is_refused():
    levels = [-8, -4, 0, 4, 8]
    with pytest.raises(WaveError):
        threshold(levels, [False] * 5)
    with pytest.raises(WaveError):
        threshold(levels, [True] * 5)
    with pytest.raises(WaveError):
        threshold(levels, [False, True, False, True, True])
    with pytest.raises(WaveError):
        threshold(levels, [False, True])
    with pytest.raises(WaveError):
        threshold([-4, -4, 0, 4, 8], [False, False, False, True, True])


def test_decisions_read_so_against_sob():
    time = np.arange(0, 1e-9, STEP)
    so = np.where(time < 0.5e-9, 0.1, 1.1)
    sob = np.full_like(time, 0.6)
    assert decisions(time, so, sob, [0.2e-9, 0.8e-9]) == [False, True]
    assert decisions(time, sob, so, [0.2e-9, 0.8e-9]) == [True, False]


def sae_pulses(time, rises, width=0.25e-9):
    """SAE pulses at 50% from each of rises for width."""
    return sum(ramp(time, rise - 25e-12, 0, VDD) - ramp(time, rise + width - 25e-12, 0, VDD) for rise in rises)


def test_samples_come_just_ahead_of_each_sae_fall():
    time = np.arange(0, 3e-9, STEP)
    starts = [0.3e-9, 0.3e-9 + model.PULSE]
    found = sample_times(time, sae_pulses(time, [start + 0.3e-9 for start in starts]), VDD, starts)
    assert found == pytest.approx([start + 0.54e-9 for start in starts], abs=1e-15)
    with pytest.raises(WaveError):
        sample_times(time, sae_pulses(time, [0.6e-9]), VDD, starts)


def test_sae_pulse_that_overlaps_the_next_precharge_fails():
    time = np.arange(0, 3e-9, STEP)
    starts = [0.3e-9, 0.3e-9 + model.PULSE]
    late = [start + 0.6e-9 for start in starts]
    with pytest.raises(WaveError):
        sample_times(time, sae_pulses(time, late), VDD, starts)
    early = [start + 0.1e-9 for start in starts]
    with pytest.raises(WaveError):
        sample_times(time, sae_pulses(time, early), VDD, starts)


# ------------------------------------------------------------------------------
# Statistics and agreement
# ------------------------------------------------------------------------------

def test_spread_of_known_values():
    mean, sigma = spread([1.0, 2.0, 3.0, 4.0], "test")
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2909944, rel=1e-6)


def test_zero_sigma_fails():
    with pytest.raises(WaveError):
        spread([5.0] * 40, "test")
    with pytest.raises(WaveError):
        spread([5.0], "test")
    with pytest.raises(WaveError):
        spread([5.0, math.nan], "test")


def test_differential_error_over_3_mv_or_10_percent():
    ladder = [25.0, 91.3, 154.2, 212.9]
    assert dv_error_ratio([22.0, 91.3, 154.2, 212.9], ladder) == pytest.approx(1.0)
    assert dv_error_ratio([25.0, 91.3, 154.2, 191.61], ladder) == pytest.approx(1.0)
    assert dv_error_ratio([26.5, 92.2, 150.0, 215.0], ladder) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        dv_error_ratio([25.0], ladder)


def test_model_sigma_adds_cell_and_replica_draws():
    model = {f"model_dv_mv_{code}": 100.0 for code in range(4)} | {"model_dv_mv_3": 200.0}
    values = {"cell_sigma_rel": 0.03, "slew_mv_ps": 0.2, "replica_sigma_ps": 40.0}
    assert model_sigma(model, values) == pytest.approx(10.0)


def test_write_window_error():
    assert error_pct(1361.0, 1381.0) == pytest.approx(100 * 20 / 1381)
    with pytest.raises(ValueError):
        error_pct(1361.0, 0.0)


def test_sae_error_picks_the_worst_code_in_either_order():
    reference = [1000.0, 1200.0, 1400.0, 1600.0]
    assert sae_error_pct([1010.0, 1200.0, 1400.0, 1440.0], reference) == pytest.approx(10.0)
    assert sae_error_pct([1100.0, 1200.0, 1400.0, 1616.0], reference) == pytest.approx(10.0)
    assert sae_error_pct([900.0, 1200.0, 1400.0, 1600.0], reference) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        sae_error_pct([1000.0, 1200.0, 1400.0], reference)
    with pytest.raises(ValueError):
        sae_error_pct(reference, [0.0, 1200.0, 1400.0, 1600.0])


# ------------------------------------------------------------------------------
# Parameter file and noise
# ------------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    values = {name: float(number) + 0.5 for number, name in enumerate(PARAMETERS)}
    path = tmp_path / "params.txt"
    write_parameters(path, values, "tt_1v20_25c")
    assert read_parameters(path) == pytest.approx(values)
    assert path.read_text().startswith("#")


def test_parameter_file_missing_or_garbled(tmp_path):
    values = {name: 1.0 for name in PARAMETERS}
    with pytest.raises(RunError):
        write_parameters(tmp_path / "a.txt", {k: v for k, v in values.items() if k != "noise_mv"}, "tt")
    with pytest.raises(RunError):
        write_parameters(tmp_path / "a.txt", dict(values, noise_mv=math.nan), "tt")
    path = tmp_path / "b.txt"
    write_parameters(path, values, "tt")
    text = path.read_text()
    path.write_text(text.replace("noise_mv", "# noise_mv"))
    with pytest.raises(ValueError):
        read_parameters(path)
    path.write_text(re.sub(r"(?m)^(slew_mv_ps\s+)1$", r"\1one", text))
    with pytest.raises(ValueError):
        read_parameters(path)


def test_history_file_round_trip(tmp_path):
    values = {name: float(number) - 4.5 for number, name in enumerate(HISTORY)}
    path = tmp_path / "history.txt"
    write_history(path, values, "ss_1v08_100c")
    assert read_history(path) == pytest.approx(values)
    path.write_text(path.read_text() + "history_same_mv_0 1\n")
    with pytest.raises(ValueError):
        read_history(path)
    write_history(path, values, "ss_1v08_100c")
    path.write_text(path.read_text() + "noise_mv 1\n")
    with pytest.raises(ValueError):
        read_history(path)
    with pytest.raises(RunError):
        write_history(path, dict(values, history_same_mv_2=math.nan), "tt")


def test_ladder_history_follows_the_read_before():
    values = {f"history_same_mv_{code}": 1.0 + code for code in range(4)}
    values |= {f"history_opposite_mv_{code}": -10.0 - code for code in range(4)}
    assert ladder_history(values) == [0.0, 1.0, 2.0, -13.0]


def test_noise_total_is_read_once():
    assert noise_total("x\nonoise_total = 4.066059e-04\n") == pytest.approx(4.066059e-4)
    with pytest.raises(RunError):
        noise_total("no noise here\n")
    with pytest.raises(RunError):
        noise_total("onoise_total = 1e-4\nonoise_total = 1e-4\n")
    with pytest.raises(RunError):
        noise_total("onoise_total = nan\n")


def test_missing_population_runner_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "model_population", None)
    with pytest.raises(RunError):
        model.population(tmp_path / "params.txt", tmp_path / "history.txt", tmp_path, 1)
