"""Known-answer cases of the INL, DNL, sampled-error and crossing measurements."""

import importlib
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
from linearity import (MeasurementError, check_table_shift, crossing, dnl, inl, peak, sampled_error,  # noqa: E402
                        table_shift, table_shift_tolerance, trim_distance, trim_error)

CASES = Path(__file__).parent / "cases"
bench = importlib.import_module("linearity_bench")


def ideal(count=1024, step=3.91e-6, offset=-2e-3):
    return offset + step * np.arange(count)


def test_ideal_levels_have_no_error():
    assert np.max(np.abs(inl(ideal()))) < 1e-9
    assert np.max(np.abs(dnl(ideal()))) < 1e-9


def test_one_wide_step_gives_known_dnl_and_inl():
    levels = ideal()
    levels[512:] += 0.5 * 3.91e-6
    step = (levels[-1] - levels[0]) / 1023
    assert dnl(levels)[511] == pytest.approx(0.5 * 3.91e-6 / step + 3.91e-6 / step - 1, abs=1e-9)
    assert dnl(levels)[511] == pytest.approx(0.4995, abs=1e-3)
    # endpoint line through the shifted end: INL is +0.25 LSB either side of the step, opposite signs
    assert inl(levels)[511] == pytest.approx(-0.25, abs=2e-3)
    assert inl(levels)[512] == pytest.approx(0.25, abs=2e-3)


def test_falling_levels_give_the_same_figures_as_rising_ones():
    levels = ideal()
    levels[300] += 0.8 * 3.91e-6
    assert abs(peak(inl(levels[::-1]))) == pytest.approx(abs(peak(inl(levels))), abs=1e-3)
    assert np.max(np.abs(dnl(levels[::-1]))) == pytest.approx(np.max(np.abs(dnl(levels))), abs=1e-3)


def test_peak_keeps_the_sign_of_the_larger_magnitude_in_both_orders():
    assert peak([0.2, -0.7, 0.5]) == -0.7
    assert peak([0.5, -0.7, 0.2][::-1]) == -0.7
    assert peak([-0.3, 0.9]) == 0.9
    assert peak([0.9, -0.3]) == 0.9


def test_gain_and_offset_do_not_reach_the_sampled_error():
    codes = np.array([0, 100, 511, 512, 900, 1023], dtype=float)
    values = 1e-3 + 7.8e-6 * codes
    values[3] += 0.5 * 7.8e-6
    error = sampled_error(codes, values)
    assert np.argmax(np.abs(error)) == 3
    assert error[3] == pytest.approx(0.5 * 5 / 6, abs=0.02)


def test_sampled_error_from_a_stored_case():
    table = np.loadtxt(CASES / "sine_samples.txt")
    error = sampled_error(table[:, 0], table[:, 1])
    assert np.max(np.abs(error)) == pytest.approx(1.0, abs=0.05)


def test_crossing_interpolates_between_codes():
    codes = np.arange(60, 70, dtype=float)
    differences = (codes - 63.25) * 1.9e-6
    assert crossing(codes, differences) == pytest.approx(63.25, abs=1e-9)
    assert crossing(codes, -differences) == pytest.approx(63.25, abs=1e-9)


def test_crossing_is_not_rounded_to_a_whole_code():
    codes = np.arange(0, 128, dtype=float)
    assert crossing(codes, codes - 100.5) == pytest.approx(100.5)
    assert crossing(codes, codes - 100.25) != pytest.approx(100.0)


@pytest.mark.parametrize("bad", [[], [1.0, 2.0], [0.0, float("nan"), 1.0, 2.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_garbled_levels_fail(bad):
    with pytest.raises(MeasurementError):
        inl(bad)


def test_flat_levels_fail():
    with pytest.raises(MeasurementError):
        dnl(np.zeros(1024))


def test_no_crossing_fails():
    with pytest.raises(MeasurementError):
        crossing(np.arange(10.0), np.arange(10.0) + 1)


def test_unequal_lengths_fail():
    with pytest.raises(MeasurementError):
        sampled_error(np.arange(10.0), np.arange(9.0))


LSB = 3.91e-6


def table_sweeps(entries, lsb=LSB, shift_scale=1.0):
    """outp - outn before the table (every entry 64) and with it, for ideal cells and calibration DAC."""
    codes = np.arange(1024)
    before = 2 * lsb * codes - 1024 * lsb + lsb / 4
    entry = np.asarray(entries)[codes // 64]
    after = before + shift_scale * 2 * (entry - 64) * lsb / 4
    return before, after


def test_table_shift_matches_the_stored_entry():
    before, after = table_sweeps([70] + [64] * 15)
    measured, expected = table_shift(before, after, 70)
    assert expected == 12
    assert measured == pytest.approx(12, abs=1e-6)
    assert check_table_shift(measured, expected) == pytest.approx(2.2)


def test_table_shift_uses_the_runs_own_full_scale():
    before, after = table_sweeps([58] + [64] * 15, lsb=4.2e-6)
    measured, expected = table_shift(before, after, 58)
    assert expected == -12
    assert measured == pytest.approx(-12, abs=1e-6)


@pytest.mark.parametrize("scale", [0.0, 2.0, -1.0])
def test_table_shift_fails_on_a_missing_doubled_or_inverted_correction(scale):
    before, after = table_sweeps([70] + [64] * 15, shift_scale=scale)
    measured, expected = table_shift(before, after, 70)
    with pytest.raises(MeasurementError):
        check_table_shift(measured, expected)


def test_table_shift_tolerance_grows_with_the_shift():
    assert table_shift_tolerance(0) == 1.0
    assert table_shift_tolerance(-20) == pytest.approx(3.0)
    assert table_shift_tolerance(20) == pytest.approx(3.0)


@pytest.mark.parametrize("entry", [128, -1, 63.5, float("nan")])
def test_table_shift_rejects_an_entry_outside_the_code_range(entry):
    before, after = table_sweeps([64] * 16)
    with pytest.raises(MeasurementError):
        table_shift(before, after, entry)


def test_table_shift_rejects_short_or_garbled_sweeps():
    before, after = table_sweeps([64] * 16)
    with pytest.raises(MeasurementError):
        table_shift(before[:1000], after[:1000], 64)
    after[5] = float("nan")
    with pytest.raises(MeasurementError):
        table_shift(before, after, 64)


def sar(differences, swapped):
    """Code that the controller keeps: a trial is cleared when the unit's bus is above the reference's.

    differences[k] is prea - preb at code k; cmp is high while prea is above preb, and the swapped
    search inverts the decision."""
    code = 0
    for bit in range(6, -1, -1):
        trial = code | (1 << bit)
        cmp = differences[trial] > 0
        above = not cmp if swapped else cmp
        if not above:
            code = trial
    return code


@pytest.mark.parametrize("direct, swapped, distance", [(60.3, 62.7, 0.0), (60.95, 62.95, -0.45), (61.05, 63.05, 0.45)])
def test_trim_distance_of_a_perfect_search_is_within_half_a_code(direct, swapped, distance):
    codes = np.arange(128, dtype=float)
    # more trim code puts more current on bus_u, which the direct orientation loads with A
    rising = (codes - direct) * 18e-3
    falling = -(codes - swapped) * 18e-3
    k0, k1 = sar(rising, swapped=False), sar(falling, swapped=True)
    assert (k0, k1) == (int(direct), int(swapped))
    unit_error = 126 - (k0 + k1)
    pair = [crossing(codes, rising), crossing(codes, falling)]
    assert pair == pytest.approx([direct, swapped], abs=1e-9)
    assert trim_distance(unit_error, pair) == pytest.approx(distance, abs=1e-9)


def test_trim_distance_sign_follows_the_balance():
    assert trim_distance(4, [62.0, 63.0]) == pytest.approx(-1.0)
    assert trim_distance(-4, [62.0, 63.0]) == pytest.approx(3.0)


def test_trim_error_takes_the_largest_distance_in_either_order():
    errors = [4, 0, -6]
    pairs = [[61.0, 62.0], [62.9, 63.3], [66.0, 68.0]]
    assert trim_error(errors, pairs) == pytest.approx(0.5)
    assert trim_error(errors[::-1], pairs[::-1]) == pytest.approx(0.5)


@pytest.mark.parametrize("error, pair", [(4.5, [61.0, 62.0]), (4, [61.0]), (4, [61.0, float("nan")])])
def test_trim_distance_rejects_garbled_input(error, pair):
    with pytest.raises(MeasurementError):
        trim_distance(error, pair)


def test_trim_error_rejects_unequal_lists():
    with pytest.raises(MeasurementError):
        trim_error([4, 0], [[61.0, 62.0]])


def test_calibration_report_reads_errors_and_table_by_slot():
    errors, table = bench.calibration_report((CASES / "linearity_calibration.log").read_text())
    assert errors[0] == 3 and errors[4] == -7 and errors[14] == -1
    assert table[0] == 66 and table[12] == 58 and len(table) == 16


def test_calibration_report_fails_on_an_unfinished_calibration():
    with pytest.raises(MeasurementError):
        bench.calibration_report((CASES / "linearity_unfinished.log").read_text())


def test_cost_reads_the_rusage_report():
    figures = bench.cost((CASES / "linearity_calibration.log").read_text(), transient=True)
    assert figures == {"iterations": 117344, "analysis_s": 1502.31, "timepoints": 31022}


def test_cost_fails_without_a_rusage_report():
    with pytest.raises(MeasurementError):
        bench.cost("Circuit: x\nNo. of Data Rows : 10\n", transient=False)


def test_fallbacks_are_counted():
    assert bench.fallbacks((CASES / "linearity_calibration.log").read_text()) == 0
    assert bench.fallbacks((CASES / "linearity_fallback.log").read_text()) == 2


def test_a_logic_image_that_did_not_load_fails():
    bench.check_cosim((CASES / "linearity_calibration.log").read_text())
    with pytest.raises(MeasurementError):
        bench.check_cosim((CASES / "linearity_no_logic.log").read_text())
    with pytest.raises(MeasurementError):
        bench.check_cosim("Error: mismatched XSPICE/co-simulator input counts: 14/13")


@pytest.mark.parametrize("error, low", [(0, 58), (4, 56), (-5, 60), (127, 0), (-127, 115)])
def test_search_windows_hold_the_balance_within_the_code_range(error, low):
    width, lows = bench.windows({slot: error for slot in range(15)})
    assert width == 2 * bench.WINDOW + 1
    assert lows == [low] * 15
    assert low <= (127 - error) / 2 <= low + width - 1 or low in (0, 128 - width)


def test_a_short_sweep_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bench.read_table(CASES / "linearity_sweeps_short.txt", 13)
    with pytest.raises(MeasurementError):
        bench.read_sweeps(tmp_path, 13, [58] * 15)


def search_rows(width, rising, start, low=60):
    """Rows of the 15 searches as the deck orders them, with prea - preb crossing at code low + 1.25."""
    rows = []
    for slot in range(15):
        codes = list(range(low, low + width))
        for trim in (codes if slot % 2 else codes[::-1]):
            sign = 1 if rising else -1
            rows.append([start + len(rows), 0, trim, 0, 3.5e-3, 1.3 + sign * 1e-3 * (trim - low - 1.25), 1.3])
    return rows


def with_half_steps(points, first=0):
    """Rows as the deck writes them: each point at an even step, a make-before-break step between two."""
    rows = []
    for index, point in enumerate(points):
        rows.append([first + 2 * index] + point[1:])
        if index < len(points) - 1:
            rows.append([first + 2 * index + 1, 999, 999, 1.0, 1.0, 0.5, 1.7])
    return rows


def sweep_tables(folder, width, codes_before=None):
    """The five tables of the sweep deck: each orientation's start (reset and first search point) and
    searches from that point, and the code sweeps."""
    for name, rising, reset in (("direct", True, [4.0e-3, 1.36, 1.35]), ("swapped", False, [4.1e-3, 1.35, 1.36])):
        searches = search_rows(width, rising, 1)
        np.savetxt(folder / f"{name}_start.txt", with_half_steps([[0, 0, 64, 0] + reset, searches[0]]))
        np.savetxt(folder / f"{name}.txt", with_half_steps(searches, 2))
    codes = [[0, code, 64, code * 1e-6, 4e-3 - code * 1e-6, 1.8, 1.8]
             for code in (codes_before or list(range(1024))) + list(range(1023, -1, -1))]
    np.savetxt(folder / "codes.txt", with_half_steps(codes, 2 * (15 * width + 2)))


def test_sweep_tables_are_split_into_their_parts(tmp_path):
    width = 3
    sweep_tables(tmp_path, width)
    resets, searches, sweeps = bench.read_sweeps(tmp_path, width, [60] * 15)
    assert resets == [4.0e-3, 4.1e-3]
    assert [len(searches[0]), len(searches[1])] == [15, 15]
    assert list(searches[1][1][0]) == [60, 61, 62]
    assert list(searches[0][0][0]) == [60, 61, 62]
    assert crossing(*searches[0][1]) == pytest.approx(61.25)
    assert crossing(*searches[1][14]) == pytest.approx(61.25)
    assert sweeps["after"][10] == pytest.approx(20e-6 - 4e-3)
    assert np.all(np.diff(sweeps["before"]) > 0)


def test_a_table_without_its_half_steps_fails(tmp_path):
    sweep_tables(tmp_path, 3)
    table = np.loadtxt(tmp_path / "swapped.txt")
    np.savetxt(tmp_path / "swapped.txt", table[::2])
    with pytest.raises(MeasurementError):
        bench.read_sweeps(tmp_path, 3, [60] * 15)
    table[:, 0] = np.arange(len(table))[::-1]
    np.savetxt(tmp_path / "swapped.txt", table)
    with pytest.raises(MeasurementError):
        bench.read_sweeps(tmp_path, 3, [60] * 15)


def test_a_start_that_ends_away_from_its_search_fails(tmp_path):
    sweep_tables(tmp_path, 3)
    table = np.loadtxt(tmp_path / "direct_start.txt")
    table[2, 2] += 1
    np.savetxt(tmp_path / "direct_start.txt", table)
    with pytest.raises(MeasurementError):
        bench.read_sweeps(tmp_path, 3, [60] * 15)


@pytest.mark.parametrize("column, shift, fails", [(5, 10e-6, False), (5, 0.5e-3, True), (6, -0.5e-3, True),
                                                  (4, 3.5e-3 * 5e-6, False), (4, 3.5e-3 * 100e-6, True)])
def test_the_first_search_point_must_agree_between_its_two_solutions(tmp_path, column, shift, fails):
    sweep_tables(tmp_path, 3)
    table = np.loadtxt(tmp_path / "swapped_start.txt")
    table[2, column] += shift
    np.savetxt(tmp_path / "swapped_start.txt", table)
    if fails:
        with pytest.raises(MeasurementError):
            bench.read_sweeps(tmp_path, 3, [60] * 15)
    else:
        bench.read_sweeps(tmp_path, 3, [60] * 15)


def test_a_missing_start_table_fails(tmp_path):
    sweep_tables(tmp_path, 3)
    (tmp_path / "swapped_start.txt").unlink()
    with pytest.raises(MeasurementError):
        bench.read_sweeps(tmp_path, 3, [60] * 15)


def test_sweep_iterations_sum_the_five_analyses_and_need_each():
    text = "".join(f"Total iterations = {count}\n" for count in (251, 252, 28944, 5430, 5431))
    assert bench.sweep_iterations(text) == 40308
    with pytest.raises(MeasurementError):
        bench.sweep_iterations(text.replace("Total iterations = 5431\n", ""))


def test_a_search_that_misses_its_window_fails(tmp_path):
    sweep_tables(tmp_path, 3)
    with pytest.raises(MeasurementError):
        bench.read_sweeps(tmp_path, 3, [59] * 15)


def test_a_code_sweep_with_a_missing_code_fails(tmp_path):
    sweep_tables(tmp_path, 3, list(range(1023)) + [1022])
    with pytest.raises(MeasurementError):
        bench.read_sweeps(tmp_path, 3, [60] * 15)


def test_compose_puts_the_samples_lines_around_the_deck(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("Title of the bench\n.param k0=64\nR1 a 0 1k\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    lines = bench.compose(deck, folder, ["/h.spice", "/n.spice"], [".param k0=70"]).read_text().splitlines()
    assert lines[:3] == ["Title of the bench", ".include /h.spice", ".include /n.spice"]
    assert lines[-2:] == [f".include {folder / 'sample.inc'}", ".end"]
    assert (folder / "sample.inc").read_text().splitlines()[1] == ".param k0=70"
    deck.write_text("Title without an end\nR1 a 0 1k\n")
    with pytest.raises(MeasurementError):
        bench.compose(deck, folder, [])


def test_start_up_file_keeps_signoffs_lines_but_the_compatibility(tmp_path, monkeypatch):
    given = tmp_path / "given"
    given.mkdir()
    (given / ".spiceinit").write_text("set num_threads=1\nset norefvalue\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(given))
    folder = bench.start_up(tmp_path)
    assert (folder / ".spiceinit").read_text().splitlines() == ["set num_threads=1", "set norefvalue"]
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    assert (bench.start_up(tmp_path) / ".spiceinit").read_text().splitlines() == ["set num_threads=1"]




def test_header_at_another_temperature_keeps_everything_but_the_temperature(tmp_path, monkeypatch):
    given = tmp_path / "given.spice"
    given.write_text(".param mismatch_factor=1\n.option seed=3 klu\n.temp -40\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(given))
    written = bench.header_at(tmp_path, 85).read_text().splitlines()
    assert written == [".param mismatch_factor=1", ".option seed=3 klu", ".temp 85", ".param vdd=1.8"]
    assert bench.header_at(tmp_path, -40).read_text().splitlines()[2] == ".temp -40"


@pytest.mark.parametrize("text", [".option seed=3\n", ".temp 27\n.temp 85\n", ".temp\n"])
def test_header_without_exactly_one_temperature_fails(tmp_path, monkeypatch, text):
    given = tmp_path / "given.spice"
    given.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(given))
    with pytest.raises(MeasurementError):
        bench.header_at(tmp_path, 85)


def write_run(folder, seed, temperature, shift=0.0):
    folder.mkdir()
    (folder / "header.spice").write_text(f".option seed={seed} klu\n.temp {temperature}\n")
    (folder / "calibration.log").write_text("".join(f"ns_{name} = {0.5 + shift + index / 100:.4e}\n"
                                                    for index, name in enumerate(bench.START)))
    return folder / "calibration.log"


def test_levels_at_the_sweep_temperature_come_from_the_same_seed(tmp_path, monkeypatch):
    ours = tmp_path / "ours.spice"
    ours.write_text(".option seed=2 klu\n.temp 85\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(ours))
    levels = bench.levels_at(write_run(tmp_path / "cold", 2, "-40.0"), -40)
    assert levels["vgate"] == pytest.approx(0.5)
    assert levels["preb"] == pytest.approx(0.5 + (len(bench.START) - 1) / 100)


@pytest.mark.parametrize("seed, temperature", [(3, -40), (2, 85), (2, 27), (2, "cold")])
def test_levels_of_another_draw_or_temperature_fail(tmp_path, monkeypatch, seed, temperature):
    ours = tmp_path / "ours.spice"
    ours.write_text(".option seed=2 klu\n.temp 85\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(ours))
    with pytest.raises(MeasurementError):
        bench.levels_at(write_run(tmp_path / "other", seed, temperature), -40)


def test_levels_from_a_missing_log_fail(tmp_path, monkeypatch):
    ours = tmp_path / "ours.spice"
    ours.write_text(".option seed=2 klu\n.temp 85\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(ours))
    with pytest.raises(MeasurementError):
        bench.levels_at(tmp_path / "nowhere" / "calibration.log", -40)
