"""Figures of the converter testbench: sampled sine error, full scale and power."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from linearity import MeasurementError, fit_line, sampled_error  # noqa: E402
import stimulus  # noqa: E402
from waves import read_wrdata, run, run_folder  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/logic/ebecal_logic.v"


def samples(wave):
    """Differential output current at the read instant of every sine sample."""
    times = np.array([stimulus.sample_time_ns(index) * 1e-9 for index in range(stimulus.SAMPLES)])
    if times[-1] > wave["time"][-1] or times[0] < wave["time"][0]:
        raise MeasurementError("the waveform does not cover every sine sample")
    differential = wave["outp"] - wave["outn"]
    return np.interp(times, wave["time"], differential)


def supply_mw(wave, vdd):
    """Mean power drawn from both supplies over the sine, in mW."""
    start = stimulus.take_time_ns(0) * 1e-9
    stop = stimulus.take_time_ns(stimulus.SAMPLES) * 1e-9
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    if inside.sum() < 10:
        raise MeasurementError("too few time points over the sine to average the supply current")
    time = wave["time"][inside]
    current = -(wave["vdda"][inside] + wave["vddd"][inside])
    return vdd * np.trapezoid(current, time) / (time[-1] - time[0]) * 1e3


def logic_mw():
    """OpenSTA's power of the mapped logic at the typical corner, in mW."""
    if not NETLIST.is_file():
        raise MeasurementError(f"{NETLIST} is missing; run 'make logic' first")
    done = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "flow/power.tcl")], capture_output=True, text=True,
                          env=os.environ | {"NETLIST": str(NETLIST)}, timeout=300)
    total = re.search(r"(?m)^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", done.stdout)
    if done.returncode != 0 or not total:
        raise MeasurementError(f"OpenSTA gave no total power (exit {done.returncode})")
    return float(total[1]) * 1e3


def main():
    folder = run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise MeasurementError("SIGNOFF_VDD is not set")
    print("reading converter_wave.txt")
    wave = read_wrdata(folder / "converter_wave.txt", ["outp", "outn", "clk", "vdda", "vddd"])
    codes = np.array(stimulus.sine_codes(), dtype=float)
    measured = samples(wave)
    error = sampled_error(codes, measured)
    _, step = fit_line(codes, measured)
    print(f"sine_error_lsb = {np.max(np.abs(error)):.4f}")
    print(f"fullscale_ma = {step * 1023 * 1e3:.4f}")
    analog = supply_mw(wave, vdd)
    logic = logic_mw()
    print(f"supply_mw = {analog:.3f}")
    print(f"logic_mw = {logic:.3f}")
    print("power_mw is the ngspice supply power over the sine plus OpenSTA's power of the mapped logic")
    print(f"power_mw = {analog + logic:.3f}")


if __name__ == "__main__":
    run(main)
