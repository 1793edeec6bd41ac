"""Known-answer cases of the INL, DNL, sampled-error and crossing measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
from linearity import MeasurementError, crossing, dnl, inl, peak, sampled_error  # noqa: E402

CASES = Path(__file__).parent / "cases"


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
