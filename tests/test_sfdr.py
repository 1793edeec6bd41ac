"""Known-answer cases of the SFDR measurement."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
from linearity import MeasurementError  # noqa: E402
from sfdr import sfdr  # noqa: E402

CASES = Path(__file__).parent / "cases"
COUNT = 4096
CYCLES = 163


def tone(spurs=(), count=COUNT, cycles=CYCLES, offset=0.0):
    """Full-scale tone with spurs given as (harmonic or bin, dBc, kind)."""
    n = np.arange(count)
    values = offset + np.sin(2 * np.pi * cycles * n / count)
    for place, dbc, kind in spurs:
        where = place * cycles if kind == "harmonic" else place
        values = values + 10 ** (dbc / 20) * np.sin(2 * np.pi * where * n / count + 0.3)
    return values


def test_third_harmonic_is_read_within_half_a_db():
    result = sfdr(tone([(3, -70, "harmonic")]), CYCLES)
    assert result.sfdr_dbc == pytest.approx(70, abs=0.5)
    assert result.spur_bin == 3 * CYCLES
    assert result.carrier_bin == CYCLES


def test_spur_level_is_in_power_not_amplitude():
    # a factor of 2 in the decibel scale would read 32 or 128
    assert sfdr(tone([(2, -64, "harmonic")]), CYCLES).sfdr_dbc == pytest.approx(64, abs=0.5)


def test_harmonic_above_nyquist_is_found_where_it_folds():
    # 13 x 163 = 2119 folds to 4096 - 2119 = 1977
    result = sfdr(tone([(13, -66, "harmonic")]), CYCLES)
    assert result.spur_bin == COUNT - 13 * CYCLES
    assert result.sfdr_dbc == pytest.approx(66, abs=0.5)


@pytest.mark.parametrize("first, second, worst_bin", [(-72, -66, 1000), (-66, -72, 326)])
def test_larger_of_two_spurs_is_taken_in_either_order(first, second, worst_bin):
    result = sfdr(tone([(326, first, "bin"), (1000, second, "bin")]), CYCLES)
    assert result.sfdr_dbc == pytest.approx(66, abs=0.5)
    assert result.spur_bin == worst_bin


def test_tone_bin_and_dc_are_never_spurs():
    result = sfdr(tone([(5, -90, "harmonic")], offset=10.0), CYCLES)
    assert result.sfdr_dbc == pytest.approx(90, abs=0.5)
    assert result.spur_bin == 5 * CYCLES


def test_spur_next_to_the_tone_on_one_side_is_a_spur():
    result = sfdr(tone([(CYCLES + 1, -62, "bin")]), CYCLES)
    assert result.sfdr_dbc == pytest.approx(62, abs=0.5)
    assert result.spur_bin == CYCLES + 1


def test_tone_between_bins_is_not_coherent():
    n = np.arange(COUNT)
    with pytest.raises(MeasurementError, match="not coherent"):
        sfdr(np.sin(2 * np.pi * 163.3 * n / COUNT), CYCLES)


def test_wrong_cycle_count_fails():
    with pytest.raises(MeasurementError, match="largest bin"):
        sfdr(tone(), 171)


@pytest.mark.parametrize("cycles", [163.5, 164, 0, 2048, "163", True, float("nan")])
def test_bad_cycle_counts_fail(cycles):
    with pytest.raises(MeasurementError):
        sfdr(tone(), cycles)


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="at least 4096"):
        sfdr(tone(count=2048, cycles=81), 81)


@pytest.mark.parametrize("garble", ["nan", "inf", "2d", "text", "empty"])
def test_garbled_records_fail(garble):
    values = tone()
    if garble == "nan":
        values[100] = np.nan
    elif garble == "inf":
        values[7] = np.inf
    elif garble == "2d":
        values = values.reshape(2, -1)
    elif garble == "text":
        values = ["0.1"] * 4095 + ["x"]
    else:
        values = []
    with pytest.raises(MeasurementError):
        sfdr(values, CYCLES)


def test_command_fails_on_a_garbled_file():
    done = subprocess.run([sys.executable, str(Path(__file__).resolve().parent.parent / "measure/sfdr.py"),
                           str(CASES / "sfdr_garbled.txt"), "163"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "sfdr_dbc" not in done.stdout
