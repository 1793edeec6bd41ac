"""Known-answer cases of the converter testbench's sampled-error and power figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import stimulus  # noqa: E402
from converter import samples, supply_mw  # noqa: E402
from linearity import MeasurementError, sampled_error  # noqa: E402
from waves import read_wrdata  # noqa: E402

LSB = 4e-3 / 1023


def wave_of(codes, late_ns=0.0):
    """An ideal output that moves to each code's level 1.5 periods after the code is taken."""
    time = np.arange(stimulus.take_time_ns(-2), stimulus.take_time_ns(stimulus.SAMPLES + 3), 0.05) * 1e-9
    level = np.full(time.size, stimulus.IDLE_CODE * LSB)
    for index, code in enumerate(codes):
        change = (stimulus.take_time_ns(index) + stimulus.LATENCY_PERIODS * stimulus.PERIOD_NS + late_ns) * 1e-9
        level[time >= change] = code * LSB
    outp = level
    outn = 4e-3 - level
    return {"time": time, "outp": outp, "outn": outn}


def test_ideal_converter_has_no_sampled_error():
    codes = np.array(stimulus.sine_codes(), dtype=float)
    error = sampled_error(codes, samples(wave_of(codes)))
    assert np.max(np.abs(error)) < 1e-6


def test_one_code_off_by_one_lsb_reads_one_lsb():
    codes = np.array(stimulus.sine_codes(), dtype=float)
    shown = codes.copy()
    shown[40] += 1
    error = sampled_error(codes, samples(wave_of(shown)))
    assert np.argmax(np.abs(error)) == 40
    assert error[40] == pytest.approx(1.0, abs=0.02)


def test_output_a_period_late_is_seen():
    codes = np.array(stimulus.sine_codes(), dtype=float)
    error = sampled_error(codes, samples(wave_of(codes, late_ns=stimulus.PERIOD_NS)))
    assert np.max(np.abs(error)) > 10


def test_sine_is_full_scale_and_coherent():
    codes = np.array(stimulus.sine_codes())
    assert codes.min() == 0 and codes.max() == 1023
    spectrum = np.abs(np.fft.rfft(codes - codes.mean()))
    assert np.argmax(spectrum) == stimulus.CYCLES


def test_supply_power_of_a_known_current():
    time = np.linspace(stimulus.take_time_ns(-1), stimulus.take_time_ns(stimulus.SAMPLES + 1), 2000) * 1e-9
    wave = {"time": time, "vdda": np.full(time.size, -5e-3), "vddd": np.full(time.size, -1e-3)}
    assert supply_mw(wave, 1.8) == pytest.approx(10.8, rel=1e-6)


def test_short_waveform_fails():
    codes = np.array(stimulus.sine_codes(), dtype=float)
    wave = wave_of(codes)
    cut = wave["time"] < stimulus.take_time_ns(60) * 1e-9
    with pytest.raises(MeasurementError):
        samples({name: values[cut] for name, values in wave.items()})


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
