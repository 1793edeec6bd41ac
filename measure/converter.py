"""Figures of the converter testbench: sampled sine error, full scale, power and simulation cost."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from linearity import MeasurementError, fit_line, sampled_error  # noqa: E402
import stimulus  # noqa: E402
from waves import check_cosim, log_figures, read_wrdata, run, run_folder  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/logic/ebecal_logic.v"
WAVE_NAMES = ["outp", "outn", "clk", "done", "vdda", "vddd", "rst_n", "cmp", "vgate", "bus_u", "bus_r"]
UNITS = 15

COST_LINES = {
    "converter_timepoints": r"Transient timepoints\s*=\s*(\d+)",
    "converter_iterations": r"Total iterations\s*=\s*(\d+)",
    "converter_cpu_s": r"ngspice cpu seconds\s+(\d+)",
    "converter_wall_s": r"Total analysis time \(seconds\)\s*=\s*(\S+)",
}


def check_log(text):
    """Fail on a co-simulation that did not load its logic."""
    check_cosim(text)


def simulation_cost(text):
    """Timepoints, Newton iterations, CPU seconds and analysis wall-clock seconds from the end of the ngspice log."""
    return log_figures(text, COST_LINES)


def calibration_report(text):
    """Unit errors (LSB/4, by slot) and table entries that the co-simulation prints when calibration ends."""
    errors = {int(slot): (int(unit), int(error))
              for slot, unit, error in re.findall(r"(?m)^ebecal_unit_error (\d+) (\d+) (-?\d+)\s*$", text)}
    table = {int(m): int(k) for m, k in re.findall(r"(?m)^ebecal_table (\d+) (\d+)\s*$", text)}
    if sorted(errors) != list(range(UNITS)) or sorted(table) != list(range(16)):
        raise MeasurementError(f"the co-simulation reported {len(errors)} unit errors and {len(table)} table entries, "
                               f"expected {UNITS} and 16")
    return errors, table


def read_start(path):
    """Time of the first clk_dac edge of the stopped-clock run, as the deck printed it."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; the deck did not reach its figures")
    found = re.search(r"t_dac\s*=\s*(\S+)", path.read_text())
    try:
        start = float(found[1]) if found else float("nan")
    except ValueError:
        start = float("nan")
    if not np.isfinite(start) or start <= 0:
        raise MeasurementError(f"{path}: no time t_dac in it")
    return start


def read_instants(start):
    """Instant at which each sine sample is read."""
    return np.array([start + stimulus.sample_time_ns(index) * 1e-9 for index in range(stimulus.SAMPLES)])


def samples(wave, start):
    """Differential output current at the read instant of every sine sample."""
    times = read_instants(start)
    if times[-1] > wave["time"][-1] or times[0] < wave["time"][0]:
        raise MeasurementError("the waveform does not cover every sine sample")
    return np.interp(times, wave["time"], wave["outp"] - wave["outn"])


def check_done(wave, start, vddd):
    """Time at which cal_done rose; it must be high from before the first sine sample is taken."""
    taken = start + stimulus.take_time_ns(0) * 1e-9
    if taken > wave["time"][-1]:
        raise MeasurementError("the waveform ends before the first sine sample is taken")
    high = wave["done"] > vddd / 2
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    if not rises.size or wave["time"][rises[0] + 1] > taken:
        raise MeasurementError("cal_done is not high when the first sine sample is taken")
    before = wave["time"] <= taken
    if not np.all(high[before][rises[0] + 1:]):
        raise MeasurementError("cal_done falls again before the first sine sample is taken")
    return wave["time"][rises[0] + 1]


def fullscale_ma(codes, measured):
    """Full scale of one output in mA: outp - outn moves two LSB a code."""
    _, step = fit_line(codes, measured)
    return step / 2 * 1023 * 1e3


def supply_mw(wave, start, vdd, vddd):
    """Mean power drawn from the analog and logic supplies over the sine, in mW."""
    begin = start + stimulus.take_time_ns(0) * 1e-9
    end = start + stimulus.take_time_ns(stimulus.SAMPLES) * 1e-9
    inside = (wave["time"] >= begin) & (wave["time"] <= end)
    if inside.sum() < 10 or wave["time"][-1] < end:
        raise MeasurementError("too few time points over the sine to average the supply current")
    time = wave["time"][inside]
    power = -(vdd * wave["vdda"][inside] + vddd * wave["vddd"][inside])
    return np.trapezoid(power, time) / (time[-1] - time[0]) * 1e3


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


def supplies():
    values = []
    for name in ("SIGNOFF_VDD", "SIGNOFF_VDDD"):
        try:
            values.append(float(os.environ[name]))
        except (KeyError, ValueError):
            raise MeasurementError(f"{name} is not set to a number; run this under signoff") from None
    return values


def main():
    folder = run_folder()
    vdd, vddd = supplies()

    # check the co-simulation
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise MeasurementError(f"{log_path}: no such file; ngspice left no log")
    log = log_path.read_text(errors="replace")
    check_log(log)
    print("ngspice log: the logic image was loaded")

    # calibration
    start = read_start(folder / "converter_start.txt")
    print("reading converter_wave.txt", flush=True)
    wave = read_wrdata(folder / "converter_wave.txt", WAVE_NAMES)
    done = check_done(wave, start, vddd)
    print(f"cal_done rose at {done * 1e6:.4f} us, {(start + stimulus.take_time_ns(0) * 1e-9 - done) * 1e9:.1f} ns "
          "before the first sine sample is taken")
    errors, table = calibration_report(log)
    for slot in range(UNITS):
        unit, error = errors[slot]
        print(f"slot {slot:2d} unit {unit:2d}: error {error:+d} LSB/4")
    print("table " + " ".join(str(table[m]) for m in range(16)))

    # sine
    codes = np.array(stimulus.sine_codes(), dtype=float)
    measured = samples(wave, start)
    error = sampled_error(codes, measured)
    print(f"worst sample {int(np.argmax(np.abs(error)))} of {stimulus.SAMPLES}")
    print(f"sine_error_lsb = {np.max(np.abs(error)):.4f}")
    print(f"fullscale_ma = {fullscale_ma(codes, measured):.4f}")

    # power
    analog = supply_mw(wave, start, vdd, vddd)
    logic = logic_mw()
    print("power_mw is the ngspice supply power over the sine plus OpenSTA's power of the mapped logic")
    print(f"supply_mw = {analog:.3f}")
    print(f"logic_mw = {logic:.3f}")
    print(f"power_mw = {analog + logic:.3f}")

    # simulation cost
    cost = simulation_cost(log)
    print(f"converter_timepoints = {cost['converter_timepoints']:.0f}")
    print(f"converter_iterations = {cost['converter_iterations']:.0f}")
    print(f"converter_cpu_s = {cost['converter_cpu_s']:.0f}")
    print(f"converter_wall_s = {cost['converter_wall_s']:.1f}")


if __name__ == "__main__":
    run(main)
