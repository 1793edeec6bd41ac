# Drawn array step measurement tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "array_step.py"
FULL = 3.75e-3
BAND = 4e-3 / 1023


def write_run(path, tau=150e-12, delay=0.6e-9, steps=(11.05e-9, 27.05e-9)):
    """Clock falling through half its swing at 3.05, 7.05, 11.05 ns and so on, data latched at the
    given crossings, and a differential current that moves by 2 FULL after each, with one time
    constant."""
    time = np.arange(0, 43e-9, 2e-12)
    phase = np.mod(time - 1e-9, 4e-9)
    clock = 1.8 * np.interp(phase, [0, 0.1e-9, 2e-9, 2.1e-9, 4e-9], [0, 1, 1, 0, 0])
    data = np.zeros_like(time)
    current = np.full_like(time, -FULL)
    for number, edge in enumerate(steps):
        high = number % 2 == 0
        data[time >= edge - 1.75e-9] = 1.8 if high else 0.0
        target, start = (FULL, -FULL) if high else (-FULL, FULL)
        after = time >= edge + delay
        current[after] = target + (start - target) * np.exp(-(time[after] - edge - delay) / tau)
    columns = [time, clock, data, current, np.full_like(time, 0.93), np.full_like(time, 1.08)]
    with open(path, "w") as handle:
        handle.write("time clk_pin d_pin diff vgate vcas\n")
        np.savetxt(handle, np.column_stack(columns))


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stderr


def test_first_order_step(tmp_path):
    path = tmp_path / "array_step.txt"
    write_run(path)
    code, figures, _ = run(path)
    assert code == 0
    expected = 0.6 + 0.15 * math.log(2 * FULL / BAND)
    assert abs(figures["settle_rise_ns"] - expected) < 0.02
    assert abs(figures["settle_fall_ns"] - expected) < 0.02
    assert abs(figures["fullscale_ma"] - FULL * 1e3) < 1e-3


def test_slower_fall_sets_the_figure(tmp_path):
    path = tmp_path / "array_step.txt"
    write_run(path, tau=150e-12)
    _, fast, _ = run(path)
    write_run(path, tau=300e-12)
    _, slow, _ = run(path)
    assert slow["settle_ns"] > fast["settle_ns"] + 0.5


def test_missing_step_fails(tmp_path):
    path = tmp_path / "array_step.txt"
    write_run(path, steps=(11.05e-9,))
    code, _, error = run(path)
    assert code == 1
    assert "expected a step up and a step down" in error
