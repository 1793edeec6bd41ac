"""Known-answer cases of the model testbench and the real-number model."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import model_bench as bench  # noqa: E402
from linearity import MeasurementError  # noqa: E402

CASES = Path(__file__).parent / "cases"
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


# schedule of the DC points

def test_pwl_keeps_the_ends_and_edges_of_constant_runs():
    pairs = [(0, 0), (1, 0), (2, 0), (3, 1), (4, 1), (5, 1), (6, 0)]
    assert bench.pwl(pairs) == "0, 0, 2, 0, 3, 1, 5, 1, 6, 0"


def test_a_switch_on_at_either_neighbour_is_on_between_them():
    points = [{"name": "a", "high": {"tp0"}, "outp": ("drop", 0.0), "outn": ("drop", 0.1)},
              {"name": "b", "high": {"tn0"}, "outp": ("bus_u", 0.0), "outn": ("drop", 0.1)}]
    lines = bench.schedule_lines(points)
    assert "Btp0 tp0 0 v = {vdd} * pwl(v(step), 0, 1, 1, 1, 2, 0)" in lines
    assert "Btn0 tn0 0 v = {vdd} * pwl(v(step), 0, 0, 1, 1, 2, 1)" in lines
    assert ".func on_bus_u(x) {pwl(x, 0, 0, 1, 0.5, 2, 1)}" in lines


def test_calibration_point_selects_one_unit_and_the_code():
    point = bench.calibration_point(5)
    assert {"tc7", "lc", "route", "cp0", "cp2", "cn1", "cn6"} <= point["high"]
    assert not {"tp7", "tn7", "cp1", "routeb", "dn"} & point["high"]
    assert len([gate for gate in point["high"] if gate.startswith("tn")]) == 14


# comparator offset and polarity

def search_table(balance, slope_v):
    """Rows of a search whose prea - preb crosses zero at the given code."""
    codes = np.array(list(bench.SEARCH_CODES), dtype=float)
    table = np.zeros((codes.size, 6))
    table[:, 2] = 1.4 + slope_v * (codes - balance) / 2
    table[:, 3] = 1.4 - slope_v * (codes - balance) / 2
    return table


def test_crossings_and_polarity_of_a_known_search():
    direct, swapped = search_table(61.25, 0.02), search_table(66.5, -0.02)
    assert bench.search_crossing(direct, "direct") == pytest.approx(61.25)
    assert bench.search_crossing(swapped, "swapped") == pytest.approx(66.5)
    assert bench.search_polarity(direct, swapped) == 1
    assert bench.search_polarity(search_table(61.25, -0.02), search_table(66.5, 0.02)) == -1


def test_a_swap_that_does_not_reverse_the_search_fails():
    with pytest.raises(MeasurementError, match="swap"):
        bench.search_polarity(search_table(61.25, 0.02), search_table(66.5, 0.02))


def test_a_search_without_a_crossing_fails():
    with pytest.raises(MeasurementError, match="unit 7"):
        bench.search_crossing(search_table(20.0, 0.02), "direct")


def test_differential_of_the_calibration_dac():
    cells = [2 ** b for b in range(7)]
    assert bench.differential_at(64, cells) == 1
    assert bench.differential_at(63, cells) == -1
    assert bench.differential_at(63.5, cells) == pytest.approx(0)
    assert bench.differential_at(0, cells) == -127


# comparator threshold transients

def test_thresholds_and_cost_of_a_known_log():
    text = (CASES / "threshold_log.txt").read_text()
    found = bench.thresholds(text)
    assert found[0] == pytest.approx([0.776026, 0.688135])
    assert found[1] == pytest.approx([-0.550141, -0.462251])
    spent = bench.transient_cost(text)
    assert spent == pytest.approx({"iterations": 4334, "timepoints": 1370, "seconds": 5.07222})


@pytest.mark.parametrize("name, message", [("missing", "0 transient thresholds of orientation 1"),
                                           ("garbled", "not numbers"),
                                           ("edge", "edge of the window")])
def test_a_bad_threshold_log_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        bench.thresholds((CASES / f"threshold_log_{name}.txt").read_text())


def test_a_threshold_log_without_its_cost_fails():
    with pytest.raises(MeasurementError, match="transient iterations"):
        bench.transient_cost((CASES / "threshold_log_no_cost.txt").read_text())


# settling times

def test_settling_times_come_back_from_their_areas():
    lsb = 2 * bench.LSB_UA
    unit_on, binary_on, unit_off, binary_off = 0.80, 0.95, 0.70, 0.90
    rise = (960 * unit_on + 63 * binary_on) * lsb
    fall = -(960 * unit_off + 63 * binary_off) * lsb
    mid_up = (64 * unit_on - 63 * binary_off) * lsb
    mid_down = (-64 * unit_off + 63 * binary_on) * lsb
    times = bench.settling_times([0.0, rise, fall, 3000.0, mid_up, mid_down])
    assert times == pytest.approx({"unit_on_ns": unit_on, "unit_off_ns": unit_off, "binary_on_ns": binary_on,
                                   "binary_off_ns": binary_off})


def step_record(path, delay_ns=0.5):
    """A waveform of the step codes with ideal steps delay_ns after each falling clock edge."""
    time = np.arange(0, 27.5, 0.01)
    clock = np.where((time - 1) % 4 < 2, 1.8, 0.0)
    clock[time < 1] = 0.0
    levels = [(2 * code - 1023) * bench.LSB_UA * 1e-6 for code in bench.STEP_CODES]
    current = np.full(time.size, levels[0])
    for index, level in enumerate(levels):
        current[time >= bench.FIRST_EDGE_NS + bench.CLOCK_NS * index + delay_ns] = level
    np.savetxt(path, np.column_stack([time * 1e-9, clock, current]), header="time clk_dac diff", comments="")


def test_step_areas_of_a_delayed_staircase(tmp_path):
    step_record(tmp_path / "step.txt", delay_ns=0.5)
    edges, levels, areas, residues = bench.step_areas(tmp_path / "step.txt")
    assert edges == pytest.approx([3 + 4 * index for index in range(6)], abs=0.01)
    full_scale = 2 * 1023 * bench.LSB_UA
    assert areas[1] == pytest.approx(0.5 * full_scale, rel=0.01)
    assert areas[2] == pytest.approx(-0.5 * full_scale, rel=0.01)
    assert bench.settling_times(areas)["unit_on_ns"] == pytest.approx(0.5, rel=0.02)
    assert max(residues) < 1e-9


def test_a_garbled_step_record_fails():
    with pytest.raises(MeasurementError, match="model_step_garbled"):
        bench.step_areas(CASES / "model_step_garbled.txt")


def test_a_missing_step_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not readable"):
        bench.step_areas(tmp_path / "none.txt")


# model report and sweeps

def test_a_report_without_its_table_fails():
    text = "\n".join(f"ebecal_unit_error {slot} {bench.SEQ[slot]} 0" for slot in range(15))
    with pytest.raises(MeasurementError, match="16"):
        bench.model_report(text)


def test_a_short_sweep_fails(tmp_path):
    np.savetxt(tmp_path / "after.txt", np.column_stack([np.arange(1000), np.arange(1000.0)]))
    with pytest.raises(MeasurementError, match="shape"):
        bench.read_sweep(tmp_path / "after.txt")


# the model in Icarus

@needs_icarus
def test_ideal_model_calibrates_to_zero_errors(tmp_path):
    figures = bench.static_figures(CASES / "model_params_ideal.txt", tmp_path)
    assert figures["unit_errors"] == [0] * 15
    assert figures["table"] == [64] * 16
    assert figures["inl_after"] < 0.01
    assert figures["inl_before"] < 0.01
    after = bench.read_sweep(tmp_path / "after.txt")
    assert after[-1] - after[0] == pytest.approx(2 * 1023 * bench.LSB_UA, rel=1e-3)


@needs_icarus
def test_a_large_unit_gives_a_positive_error_and_is_trimmed(tmp_path):
    figures = bench.static_figures(CASES / "model_params_unit7_high.txt", tmp_path)
    assert figures["unit_errors"] == [4] + [0] * 14
    # K_m = 64 + floor(4 / 2) - D_m
    assert figures["table"] == [66] + [62] * 15
    assert figures["inl_before"] > 0.5
    assert figures["inl_after"] < 0.2


@needs_icarus
def test_a_dynamic_threshold_moves_one_search_across_a_code(tmp_path):
    # Unit 7 balances at code 61.3, so the searches stop at 61 and 60 instead of 61 and 61.
    figures = bench.static_figures(CASES / "model_params_unit7_dynamic.txt", tmp_path)
    assert figures["unit_errors"] == [5] + [0] * 14


@needs_icarus
@pytest.mark.parametrize("name, message", [("missing", "lacks the required key cmp_offset_ua"),
                                           ("unknown", "unknown key unit_gain"),
                                           ("count", "takes 15 values, found 14"),
                                           ("dynamic_count", "cmp_dynamic_ua takes 2 values, found 1"),
                                           ("garbled", "not a number"),
                                           ("absent", "cannot read")])
def test_a_bad_parameter_file_stops_the_model(tmp_path, name, message):
    with pytest.raises(MeasurementError, match="model run failed"):
        bench.static_figures(CASES / f"model_params_{name}.txt", tmp_path)
    assert message in (tmp_path / "model.log").read_text()
