"""Known-answer cases of the converter testbench's figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import stimulus  # noqa: E402
from converter import (calibration_report, check_done, check_log, fullscale_ma, read_start, samples,  # noqa: E402
                       simulation_cost, supply_mw)
from linearity import MeasurementError, sampled_error  # noqa: E402
from waves import read_wrdata  # noqa: E402

CASES = Path(__file__).parent / "cases"
LSB = 4e-3 / 1023
START = 18.75e-6
VDDD = 1.8


def wave_of(codes, late_ns=0.0, done_ns=-300.0):
    """An ideal output that moves to each code's level 1.5 periods after the code is taken.

    cal_done rises done_ns after the first clk_dac edge."""
    time = START + np.arange(-400, stimulus.take_time_ns(stimulus.SAMPLES + 3), 0.05) * 1e-9
    level = np.full(time.size, stimulus.IDLE_CODE * LSB)
    for index, code in enumerate(codes):
        change = START + (stimulus.take_time_ns(index) + stimulus.LATENCY_PERIODS * stimulus.PERIOD_NS + late_ns) * 1e-9
        level[time >= change] = code * LSB
    done = np.where(time >= START + done_ns * 1e-9, VDDD, 0.0)
    return {"time": time, "outp": level, "outn": 4e-3 - level, "done": done}


def sine():
    return np.array(stimulus.sine_codes(), dtype=float)


def test_ideal_converter_has_no_sampled_error():
    error = sampled_error(sine(), samples(wave_of(sine()), START))
    assert np.max(np.abs(error)) < 1e-6


def test_one_code_off_by_one_lsb_reads_one_lsb():
    shown = sine()
    shown[40] += 1
    error = sampled_error(sine(), samples(wave_of(shown), START))
    assert np.argmax(np.abs(error)) == 40
    assert error[40] == pytest.approx(1.0, abs=0.02)


def test_one_code_low_reads_minus_one_lsb():
    shown = sine()
    shown[90] -= 1
    error = sampled_error(sine(), samples(wave_of(shown), START))
    assert np.argmax(np.abs(error)) == 90
    assert error[90] == pytest.approx(-1.0, abs=0.02)


def test_output_a_period_late_is_seen():
    error = sampled_error(sine(), samples(wave_of(sine(), late_ns=stimulus.PERIOD_NS), START))
    assert np.max(np.abs(error)) > 10


def test_wrong_start_time_is_seen():
    error = sampled_error(sine(), samples(wave_of(sine()), START + stimulus.PERIOD_NS * 1e-9))
    assert np.max(np.abs(error)) > 10


def test_sine_is_full_scale_and_coherent():
    codes = np.array(stimulus.sine_codes())
    assert codes.min() == 0 and codes.max() == 1023
    spectrum = np.abs(np.fft.rfft(codes - codes.mean()))
    assert np.argmax(spectrum) == stimulus.CYCLES


def test_generated_code_sources_follow_the_sine():
    lines = stimulus.code_pwl()
    assert len(lines) == 10
    first_change = stimulus.take_time_ns(0) - stimulus.PERIOD_NS / 2
    # bit 9 falls from the idle code 512 only when the sine first goes below mid scale
    below = next(index for index, code in enumerate(stimulus.sine_codes()) if code < 512)
    assert f"{stimulus.take_time_ns(below) - stimulus.PERIOD_NS / 2:.3f}n {{vddd*1}}" in lines[9]
    assert f"{first_change:.3f}n" in "".join(lines)
    assert all(line.endswith("td={t_dac}") for line in lines)


def test_fullscale_of_an_ideal_converter_is_4_ma():
    assert fullscale_ma(sine(), samples(wave_of(sine()), START)) == pytest.approx(4.000, abs=1e-4)


def test_fullscale_of_a_half_scale_converter_is_2_ma():
    wave = wave_of(sine())
    wave["outp"] = wave["outp"] / 2
    wave["outn"] = wave["outn"] / 2
    assert fullscale_ma(sine(), samples(wave, START)) == pytest.approx(2.000, abs=1e-4)


def test_supply_power_weighs_each_supply_with_its_own_voltage():
    time = START + np.linspace(0, stimulus.take_time_ns(stimulus.SAMPLES + 1), 2000) * 1e-9
    wave = {"time": time, "vdda": np.full(time.size, -5e-3), "vddd": np.full(time.size, -1e-3)}
    assert supply_mw(wave, START, 1.89, 1.71) == pytest.approx(1.89 * 5 + 1.71 * 1, rel=1e-6)
    swapped = {"time": time, "vdda": wave["vddd"], "vddd": wave["vdda"]}
    assert supply_mw(swapped, START, 1.89, 1.71) == pytest.approx(1.89 * 1 + 1.71 * 5, rel=1e-6)


def test_supply_power_averages_only_over_the_sine():
    time = START + np.linspace(-200, stimulus.take_time_ns(stimulus.SAMPLES + 1), 4000) * 1e-9
    inside = time >= START + stimulus.take_time_ns(0) * 1e-9
    wave = {"time": time, "vdda": np.where(inside, -5e-3, -50e-3), "vddd": np.zeros(time.size)}
    assert supply_mw(wave, START, 1.8, 1.8) == pytest.approx(9.0, rel=1e-3)


def test_supply_power_of_a_short_run_fails():
    time = START + np.linspace(0, stimulus.take_time_ns(60), 2000) * 1e-9
    wave = {"time": time, "vdda": np.full(time.size, -5e-3), "vddd": np.full(time.size, -1e-3)}
    with pytest.raises(MeasurementError):
        supply_mw(wave, START, 1.8, 1.8)


def test_short_waveform_fails():
    wave = wave_of(sine())
    cut = wave["time"] < START + stimulus.take_time_ns(60) * 1e-9
    with pytest.raises(MeasurementError):
        samples({name: values[cut] for name, values in wave.items()}, START)


def test_done_before_the_sine_passes():
    rise = check_done(wave_of(sine(), done_ns=-300), START, VDDD)
    assert rise == pytest.approx(START - 300e-9, abs=0.1e-9)


def test_done_after_the_first_sample_fails():
    late = stimulus.take_time_ns(0) + 1
    with pytest.raises(MeasurementError, match="not high"):
        check_done(wave_of(sine(), done_ns=late), START, VDDD)


def test_done_never_high_fails():
    wave = wave_of(sine())
    wave["done"] = np.zeros(wave["time"].size)
    with pytest.raises(MeasurementError):
        check_done(wave, START, VDDD)


def test_done_that_drops_again_fails():
    wave = wave_of(sine())
    dip = (wave["time"] > START - 100e-9) & (wave["time"] < START - 90e-9)
    wave["done"][dip] = 0.0
    with pytest.raises(MeasurementError, match="falls"):
        check_done(wave, START, VDDD)


def test_log_without_the_logic_image_fails():
    with pytest.raises(MeasurementError, match="Unable to open input file"):
        check_log((CASES / "converter_log_no_image.txt").read_text())


def test_log_with_a_port_count_mismatch_fails():
    with pytest.raises(MeasurementError, match="mismatched"):
        check_log((CASES / "converter_log_mismatch.txt").read_text())


def test_clean_log_gives_cost_and_table():
    text = (CASES / "converter_log_ok.txt").read_text()
    check_log(text)
    cost = simulation_cost(text)
    assert cost["converter_timepoints"] == 39516
    assert cost["converter_iterations"] == 165784
    assert cost["converter_cpu_s"] == 1140
    assert cost["converter_wall_s"] == pytest.approx(1241.03)
    errors, table = calibration_report(text)
    assert errors[0] == (7, 2) and errors[14] == (0, 2)
    assert table[0] == 79 and table[15] == 49


def test_log_cut_before_the_table_fails():
    text = (CASES / "converter_log_ok.txt").read_text()
    cut = text[:text.index("ebecal_table 8 ")]
    with pytest.raises(MeasurementError, match="table entries"):
        calibration_report(cut)


def test_log_cut_before_rusage_fails():
    text = (CASES / "converter_log_ok.txt").read_text()
    with pytest.raises(MeasurementError, match="converter_timepoints"):
        simulation_cost(text[:text.index("Transient timepoints")])


def test_log_without_cpu_seconds_fails():
    text = (CASES / "converter_log_ok.txt").read_text()
    with pytest.raises(MeasurementError, match="converter_cpu_s"):
        simulation_cost(text[:text.index("ngspice cpu seconds")])


def test_start_file(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text("t_dac = 1.8750000000e-05\n")
    assert read_start(path) == pytest.approx(18.75e-6)
    path.write_text("t_dac = garbage\n")
    with pytest.raises(MeasurementError):
        read_start(path)
    with pytest.raises(MeasurementError):
        read_start(tmp_path / "none.txt")


def test_missing_and_garbled_wave_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.txt", ["outp"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    with pytest.raises(MeasurementError):
        read_wrdata(garbled, ["outp", "outn"])
    short = tmp_path / "short.txt"
    short.write_text("0 1\n1e-9 2\n")
    with pytest.raises(MeasurementError):
        read_wrdata(short, ["outp", "outn"])
