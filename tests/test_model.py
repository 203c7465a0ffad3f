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
from model import (PARAMETERS, Column, RunError, base_seed, decisions, edge, gates_on, input_stage,  # noqa: E402
                   linear_fit, noise_total, path_events, path_figures, read_parameters, sae_error_pct,
                   sample_times, sense_subcircuit, slew_figures, slice_subcircuit, spice_number, spread,
                   threshold, with_seed, write_parameters)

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
.subckt column BL BLB WL0 WL1 PCH_B SAE WR_ISO SO SOB VDD VSS
X0 BL WL1 xcell1_q VSS sg13_lv_nmos w=0.15u l=2u
X1 xcell0_q WL0 BL VSS sg13_lv_nmos w=0.15u l=2u
X2 xsense_mid SAE BL VDD sg13_lv_pmos w=0.8u l=0.13u
X3 xsense_midb SAE BLB VDD sg13_lv_pmos w=0.8u l=0.13u
X4 xsense_tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u
X5 SO SOB xsense_tail VSS sg13_lv_nmos w=1u l=0.2u
X6 SOB SO xsense_tail VSS sg13_lv_nmos w=1u l=0.2u
X7 VDD SOB SO VDD sg13_lv_pmos w=0.3u l=0.2u
X8 VDD SO SOB VDD sg13_lv_pmos w=0.3u l=0.2u
X9 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.2u
X10 VDD PCH_B BL VDD sg13_lv_pmos w=0.5u l=0.13u
X11 SO WR_ISO xsense_mid VDD sg13_lv_pmos w=1.6u l=0.13u
X12 SOB WR_ISO xsense_midb VDD sg13_lv_pmos w=1.6u l=0.13u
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
    assert [name for name in names if name.startswith("X")] == ["X2", "X3", "X4", "X5", "X6", "X7", "X8", "X11", "X12"]
    # coupling within the amplifier stays, a cap to a dropped net goes to VSS
    assert "Cw1 BL SO 1.2e-15" in text
    assert "Cw2 BL VSS 8e-16" in text
    assert "Cw3 SO VSS 5e-16" in text
    assert "Cw4" not in text


def test_sense_amplifier_missing_is_an_error():
    without = "\n".join(line for line in COLUMN.splitlines() if "SAE" not in line or line.startswith(".subckt"))
    with pytest.raises(RunError):
        sense_subcircuit(Column(without))


def test_sense_amplifier_without_its_write_isolation_is_an_error():
    without = "\n".join(line for line in COLUMN.splitlines() if " WR_ISO " not in line or line.startswith(".subckt"))
    with pytest.raises(RunError):
        sense_subcircuit(Column(without))


def test_slice_keeps_only_the_far_cell():
    column = Column(COLUMN.replace("xcell1_q", "xcell15_q"))
    text = slice_subcircuit(column)
    assert "xcell15_q" in text
    assert "xcell0_q" not in text
    assert "X9 " not in text
    assert text.splitlines()[0] == ".subckt column_slice BL BLB WL0 WL1 PCH_B SAE WR_ISO SO SOB VDD VSS"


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


def path_wave(delays, taps):
    """Reads at four clock edges with known CLK-DWL, DWL-RDET, RDET-tap, tap-SAE and CLK-WL delays."""
    time = np.arange(0, 20e-9, STEP)
    edges = [1e-9 + 5e-9 * cycle for cycle in range(4)]
    wave = {name: np.zeros_like(time) for name in ("clk", "dwl", "rdet", "sae", "wl15")}
    wave["xdelay.tap_b"] = np.full_like(time, VDD)
    clk_dwl, dwl_rdet, tap_sae, clk_wl = delays
    for clock_edge, tap in zip(edges, taps):
        # each signal is 25 ps into its 50 ps edge at 50%
        for name, at in (("clk", clock_edge), ("dwl", clock_edge + clk_dwl),
                         ("rdet", clock_edge + clk_dwl + dwl_rdet),
                         ("sae", clock_edge + clk_dwl + dwl_rdet + tap + tap_sae), ("wl15", clock_edge + clk_wl)):
            wave[name] += ramp(time, at - 25e-12, 0, VDD) - ramp(time, at + 2e-9, 0, VDD)
        at = clock_edge + clk_dwl + dwl_rdet + tap
        wave["xdelay.tap_b"] -= ramp(time, at - 25e-12, 0, VDD) - ramp(time, at + 2e-9, 0, VDD)
    wave["time"] = time
    return wave, edges


def test_block_delays_of_known_reads():
    taps = [140e-12, 310e-12, 480e-12, 650e-12]
    wave, edges = path_wave((480e-12, 250e-12, 190e-12, 870e-12), taps)
    values = path_figures(path_events(wave, VDD, edges))
    assert values["t_clk_dwl_ps"] == pytest.approx(480, abs=0.01)
    assert values["t_dwl_rdet_ps"] == pytest.approx(250, abs=0.01)
    assert values["t_tap_sae_ps"] == pytest.approx(190, abs=0.01)
    assert values["t_clk_wl_ps"] == pytest.approx(870, abs=0.01)
    for code, tap in enumerate(taps):
        assert values[f"t_rdet_tap_ps_{code}"] == pytest.approx(tap * 1e12, abs=0.01)


def test_taps_out_of_order_are_refused():
    wave, edges = path_wave((480e-12, 250e-12, 190e-12, 870e-12), [140e-12, 480e-12, 310e-12, 650e-12])
    with pytest.raises(WaveError):
        path_figures(path_events(wave, VDD, edges))


def test_a_tap_that_rises_is_not_taken_for_its_fall():
    wave, edges = path_wave((480e-12, 250e-12, 190e-12, 870e-12), [140e-12, 310e-12, 480e-12, 650e-12])
    wave["xdelay.tap_b"] = VDD - wave["xdelay.tap_b"]
    with pytest.raises(WaveError):
        path_events(wave, VDD, edges)


def test_missing_sae_is_an_error():
    wave, edges = path_wave((480e-12, 250e-12, 190e-12, 870e-12), [140e-12, 310e-12, 480e-12, 650e-12])
    wave["sae"][:] = 0
    with pytest.raises(WaveError):
        path_events(wave, VDD, edges)


# ------------------------------------------------------------------------------
# Bitline slew
# ------------------------------------------------------------------------------

def test_slew_and_dead_time_of_a_known_differential():
    time = np.arange(0, 2e-9, STEP)
    wordline = 0.3e-9
    # 0.3 mV/ps after a 100 ps dead time
    differential = np.clip(0.3e9 * (time - wordline - 100e-12), 0, None)
    values = slew_figures(time, differential, wordline, [190e-12, 360e-12, 530e-12, 700e-12])
    assert values["slew_mv_ps"] == pytest.approx(0.3, rel=1e-6)
    assert values["t_dead_ps"] == pytest.approx(100, abs=0.01)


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
        model.population(tmp_path / "params.txt", tmp_path, 1, {})
