# Source return measurement tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "array_rail.py"
LSB = 4e-3 / 1023


def write_raw(path, units, pieces, reference=2.25e-3, flags="real", idle=0.0):
    """ngspice ASCII raw file at the ends of the states: time, the two ammeters and the vssa
    pieces, whose rise is the same in every state. Point 0 is the start, point 1 the end of the
    state with every unit on outn."""
    times = [3e-9 * k for k in range(len(units) + 2)]
    names = ["time", "i(vmp)", "i(vmr)"] + [f"v(xarray.vssa__t{k})" for k in range(len(pieces))]
    names.append("v(xarray.xu0_src)")
    lines = ["Title: * array_rail", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(times)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, time in enumerate(times):
        outp = idle if point < 2 else units[point - 2]
        values = [time, outp, reference] + list(pieces) + [0.4]
        lines.append(f" {point}\t{values[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stderr


def units_with(low_at, high_at, low=249.0e-6, high=250.5e-6):
    units = [250.0e-6] * 15
    units[low_at] = low
    units[high_at] = high
    return units


def test_known_spread_and_rise(tmp_path):
    path = tmp_path / "array_rail.raw"
    write_raw(path, units_with(3, 11), [0.1e-3, 0.25e-3, 0.2e-3])
    code, figures, _ = run(path)
    assert code == 0
    assert figures["unit_spread_lsb"] == pytest.approx(1.5e-6 / LSB, abs=1e-3)
    assert figures["source_rise_mv"] == pytest.approx(0.25, abs=1e-4)
    assert figures["unit_min_ua"] == pytest.approx(249.0, abs=1e-3)
    assert figures["unit_max_ua"] == pytest.approx(250.5, abs=1e-3)
    assert figures["ref_ninth_ua"] == pytest.approx(250.0, abs=1e-3)


def test_spread_in_either_order(tmp_path):
    path = tmp_path / "array_rail.raw"
    write_raw(path, units_with(3, 11), [0.1e-3])
    _, forward, _ = run(path)
    write_raw(path, units_with(11, 3), [0.1e-3])
    _, backward, _ = run(path)
    assert forward["unit_spread_lsb"] == pytest.approx(backward["unit_spread_lsb"], abs=1e-6)
    assert forward["unit_spread_lsb"] > 0.38


def test_highest_piece_in_either_order(tmp_path):
    path = tmp_path / "array_rail.raw"
    write_raw(path, units_with(0, 1), [3.0e-3, 0.1e-3])
    _, first, _ = run(path)
    write_raw(path, units_with(0, 1), [0.1e-3, 3.0e-3])
    _, second, _ = run(path)
    assert first["source_rise_mv"] == pytest.approx(3.0, abs=1e-4)
    assert second["source_rise_mv"] == pytest.approx(3.0, abs=1e-4)


def test_wiring_without_resistance_fails(tmp_path):
    path = tmp_path / "array_rail.raw"
    write_raw(path, units_with(0, 1), [])
    code, _, error = run(path)
    assert code != 0
    assert "vssa" in error


def test_missing_state_fails(tmp_path):
    path = tmp_path / "array_rail.raw"
    write_raw(path, units_with(0, 1)[:14], [0.1e-3])
    code, _, error = run(path)
    assert code != 0
    assert "states" in error


def test_missing_file_fails(tmp_path):
    code, _, error = run(tmp_path / "array_rail.raw")
    assert code != 0
    assert "no raw file" in error


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "array_rail.raw"
    write_raw(path, units_with(0, 1), [0.1e-3])
    text = path.read_text().replace("2.500000000000e-04", "2.5e-04x", 1)
    path.write_text(text)
    code, _, error = run(path)
    assert code != 0
    assert "not a number" in error


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "array_rail.raw"
    write_raw(path, units_with(0, 1), [0.1e-3])
    path.write_text("\n".join(path.read_text().splitlines()[:-5]) + "\n")
    code, _, error = run(path)
    assert code != 0
    assert "numbers" in error


def test_complex_values_fail(tmp_path):
    path = tmp_path / "array_rail.raw"
    write_raw(path, units_with(0, 1), [0.1e-3], flags="complex")
    code, _, _ = run(path)
    assert code != 0


def test_unit_left_off_fails(tmp_path):
    path = tmp_path / "array_rail.raw"
    units = units_with(0, 1)
    units[6] = 0.0
    write_raw(path, units, [0.1e-3])
    code, _, error = run(path)
    assert code != 0
    assert "unit 6" in error


def test_swapped_sign_fails(tmp_path):
    path = tmp_path / "array_rail.raw"
    write_raw(path, [-current for current in units_with(0, 1)], [0.1e-3])
    code, _, error = run(path)
    assert code != 0
    assert "unit 0" in error


def test_current_on_outp_with_every_unit_on_outn_fails(tmp_path):
    path = tmp_path / "array_rail.raw"
    write_raw(path, units_with(0, 1), [0.1e-3], idle=250.0e-6)
    code, _, error = run(path)
    assert code != 0
    assert "every unit on outn" in error
