# Settling and glitch measurement tests

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "settle.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("settle", SCRIPT)
settle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settle)

PERIOD = 4e-9
LSB = 391e-6
OFFSET = -0.2
SEQUENCE = [0, 0, 0, 1023, 1023, 1023, 0, 0, 0, 511, 511, 511, 512, 512, 512, 511, 511, 511]


def synthetic_run(path, tau_rise=200e-12, tau_fall=200e-12, delay=0.5e-9, tau_mid=30e-12,
                  glitches=None, swap=False, sequence=SEQUENCE, step=2e-12, taus=None):
    """Write a run with first-order steps after each falling clock edge.

    The clock rises at k * PERIOD and falls half a period later, latching sequence[k]. The code
    changes 0.4 ns after each rising edge, as the output register does. glitches maps an edge index to a rectangle
    (start after the edge, width, height in volts) added to the differential output, and taus
    maps an edge index to its own time constant.
    """
    glitches = glitches or {}
    taus = taus or {}
    time = np.arange(0, len(sequence) * PERIOD, step)
    phase = np.mod(time, PERIOD)
    edge = 50e-12
    corners = [0, edge / 2, PERIOD / 2 - edge / 2, PERIOD / 2 + edge / 2, PERIOD - edge / 2, PERIOD]
    clock = 1.8 * np.interp(phase, corners, [0.5, 1, 1, 0, 0, 0.5])
    code = np.zeros_like(time)
    for k, value in enumerate(sequence):
        code[time >= k * PERIOD + 0.4e-9] = value

    differential = np.full_like(time, OFFSET + LSB * sequence[0])
    for k in range(1, len(sequence)):
        old, new = sequence[k - 1], sequence[k]
        start = k * PERIOD + PERIOD / 2 + delay
        if old == new:
            continue
        tau = tau_mid if abs(new - old) < 10 else (tau_rise if new > old else tau_fall)
        tau = taus.get(k, tau)
        after = time >= start
        differential[after] = OFFSET + LSB * old + LSB * (new - old) * (1 - np.exp(-(time[after] - start) / tau))
    for k, (begin, width, height) in glitches.items():
        edge_time = k * PERIOD + PERIOD / 2
        inside = (time >= edge_time + begin) & (time < edge_time + begin + width)
        differential[inside] += height

    outp = 1.6 - differential / 2
    outn = 1.6 + differential / 2
    if swap:
        outp, outn = outn, outp
    np.savetxt(path, np.column_stack([time, outp, outn, clock, code]), header="time outp outn clk_dac code", comments="")
    return path


def run_script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env=env, cwd=ROOT)


def expected_settle(tau, delay=0.5e-9):
    return (delay + tau * math.log(1023 / 0.5)) * 1e9


# Known answers
def test_first_order_step_settles_at_analytic_time(tmp_path):
    figures = settle.measure(synthetic_run(tmp_path / "run.txt"))
    print("settle_ns", figures["settle_ns"], "expected", expected_settle(200e-12))
    assert figures["settle_ns"] == pytest.approx(expected_settle(200e-12), abs=0.005)
    assert figures["lsb_uv"] == pytest.approx(LSB * 1e6, rel=1e-4)


def test_half_lsb_band_is_not_one_lsb(tmp_path):
    figures = settle.measure(synthetic_run(tmp_path / "run.txt"))
    one_lsb = (0.5e-9 + 200e-12 * math.log(1023)) * 1e9
    assert abs(figures["settle_ns"] - one_lsb) > 0.1


@pytest.mark.parametrize("tau_rise, tau_fall", [(150e-12, 250e-12), (250e-12, 150e-12)])
def test_settle_takes_the_slower_direction(tmp_path, tau_rise, tau_fall):
    figures = settle.measure(synthetic_run(tmp_path / "run.txt", tau_rise=tau_rise, tau_fall=tau_fall))
    assert figures["settle_rise_ns"] == pytest.approx(expected_settle(tau_rise), abs=0.005)
    assert figures["settle_fall_ns"] == pytest.approx(expected_settle(tau_fall), abs=0.005)
    assert figures["settle_ns"] == pytest.approx(expected_settle(250e-12), abs=0.005)


@pytest.mark.parametrize("first, second", [(120e-12, 220e-12), (220e-12, 120e-12)])
def test_settle_takes_the_slower_of_two_rising_steps(tmp_path, first, second):
    sequence = [0, 0, 0, 1023, 1023, 1023, 0, 0, 0, 1023, 1023, 1023, 0, 0, 0] + SEQUENCE[9:]
    path = synthetic_run(tmp_path / "run.txt", sequence=sequence, tau_fall=100e-12, taus={3: first, 9: second})
    figures = settle.measure(path)
    assert figures["settle_rise_ns"] == pytest.approx(expected_settle(220e-12), abs=0.005)
    assert figures["settle_fall_ns"] == pytest.approx(expected_settle(100e-12), abs=0.005)


def test_settle_counts_from_the_falling_edge(tmp_path):
    # A later delay must add exactly its own length
    early = settle.measure(synthetic_run(tmp_path / "early.txt", delay=0.3e-9))
    late = settle.measure(synthetic_run(tmp_path / "late.txt", delay=0.8e-9))
    assert late["settle_ns"] - early["settle_ns"] == pytest.approx(0.5, abs=0.004)
    assert early["settle_ns"] == pytest.approx(expected_settle(200e-12, 0.3e-9), abs=0.005)


def rectangle_area(width, height):
    return abs(width * height) * 1e12


STEP_SHAPE = math.log(2) * 30e-12 * LSB * 1e12


@pytest.mark.parametrize("up, down", [((0.1e-9, 300e-12, 5e-3), (0.1e-9, 200e-12, -3e-3)),
                                      ((0.1e-9, 200e-12, -3e-3), (0.1e-9, 300e-12, 5e-3))])
def test_rectangular_glitch_area_and_worst(tmp_path, up, down):
    path = synthetic_run(tmp_path / "run.txt", glitches={12: up, 15: down})
    figures = settle.measure(path)
    assert figures["glitch_up_pvs"] == pytest.approx(rectangle_area(*up[1:]) + STEP_SHAPE, abs=0.01)
    assert figures["glitch_down_pvs"] == pytest.approx(rectangle_area(*down[1:]) + STEP_SHAPE, abs=0.01)
    assert figures["glitch_pvs"] == pytest.approx(1.5 + STEP_SHAPE, abs=0.01)


def test_clean_midcode_step_has_only_its_rounding(tmp_path):
    figures = settle.measure(synthetic_run(tmp_path / "run.txt"))
    assert figures["glitch_pvs"] == pytest.approx(STEP_SHAPE, abs=0.002)


def test_glitch_after_the_next_period_is_not_counted(tmp_path):
    # A rectangle starting one period after the edge lies outside the window
    path = synthetic_run(tmp_path / "run.txt", glitches={12: (PERIOD + 0.2e-9, 200e-12, 5e-3)})
    figures = settle.measure(path)
    assert figures["glitch_up_pvs"] == pytest.approx(STEP_SHAPE, abs=0.002)


# Inputs that must fail
def test_swapped_outputs_fail(tmp_path):
    result = run_script(synthetic_run(tmp_path / "run.txt", swap=True))
    assert result.returncode != 0
    assert "swapped" in result.stderr
    assert "settle_ns =" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no waveform file" in result.stderr
    assert " = " not in result.stdout


def test_missing_signoff_dir_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_script(env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_signoff_dir_is_read(tmp_path):
    synthetic_run(tmp_path / "settle.txt")
    result = run_script(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "settle_ns = " in result.stdout
    assert "glitch_pvs = " in result.stdout


@pytest.mark.parametrize("name, message", [("settle_garbled.txt", "not numbers"),
                                           ("settle_no_code.txt", "lacks the columns code"),
                                           ("settle_empty.txt", "lacks the columns"),
                                           ("settle_short.txt", "at least 10 rows")])
def test_garbled_files_fail(name, message):
    result = run_script(CASES / name)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_run_without_midcode_step_fails(tmp_path):
    result = run_script(synthetic_run(tmp_path / "run.txt", sequence=SEQUENCE[:9]))
    assert result.returncode != 0
    assert "no midcode step" in result.stderr


def test_run_without_full_scale_fall_fails(tmp_path):
    sequence = [0, 0, 0, 1023, 1023, 1023, 511, 511, 511, 512, 512, 512]
    result = run_script(synthetic_run(tmp_path / "run.txt", sequence=sequence))
    assert result.returncode != 0
    assert "full-scale step both ways" in result.stderr
