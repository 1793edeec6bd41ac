"""Plot the converter testbench: calibration, output over the sine and sampled error."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).parent))
import stimulus  # noqa: E402
from converter import WAVE_NAMES, read_instants, read_start, samples  # noqa: E402
from linearity import fit_line  # noqa: E402
from waves import read_wrdata, run  # noqa: E402


def main(folder, picture, corner="tt"):
    folder = Path(folder)
    print(f"reading {folder}/converter_wave.txt", flush=True)
    wave = read_wrdata(folder / "converter_wave.txt", WAVE_NAMES)
    start = read_start(folder / "converter_start.txt")
    codes = np.array(stimulus.sine_codes(), dtype=float)
    measured = samples(wave, start)
    offset, step = fit_line(codes, measured)
    times = read_instants(start)
    time_us = wave["time"] * 1e6

    figure, (power_up, calibration, sine, error) = plt.subplots(4, 1, figsize=(7, 9))

    # supply, reset and bias
    power_up.plot(time_us, wave["rst_n"], lw=0.8, label="rst_n")
    power_up.plot(time_us, wave["done"], lw=0.8, label="cal_done")
    power_up.plot(time_us, wave["vgate"], lw=0.8, label="vgate")
    power_up.axvline(start * 1e6, color="grey", lw=0.5, ls="--", label="t_dac")
    power_up.set_xlabel("time (us)")
    power_up.set_ylabel("V")
    power_up.legend(loc="upper left", fontsize=7, ncol=4)

    # comparator buses while calibrating
    active = (wave["rst_n"] > wave["rst_n"].max() / 2) & (wave["time"] < start)
    calibration.plot(time_us[active], (wave["bus_u"] - wave["bus_r"])[active] * 1e3, lw=0.4, label="bus_u - bus_r")
    calibration.plot(time_us[active], wave["cmp"][active] * 10, lw=0.4, label="cmp (x10)")
    calibration.set_ylim(-40, 40)
    calibration.set_xlabel("time (us)")
    calibration.set_ylabel("mV")
    calibration.legend(loc="upper right", fontsize=7)

    # output over the sine
    inside = (wave["time"] >= times[0] - 8e-9) & (wave["time"] <= times[-1] + 2e-9)
    sine.plot(time_us[inside], (wave["outp"] - wave["outn"])[inside] * 1e3, lw=0.8, label="outp - outn")
    sine.plot(times * 1e6, measured * 1e3, ".", ms=3, label="read instants")
    sine.set_ylabel("differential current (mA)")
    sine.legend(loc="upper right", fontsize=7)

    # error of each sample from the fitted line
    error.plot(times * 1e6, (measured - offset - step * codes) / step, ".-", ms=3, lw=0.5)
    error.set_ylabel("sampled error (LSB)")
    error.set_xlabel("time (us)")
    error.axhline(1, color="grey", lw=0.5)
    error.axhline(-1, color="grey", lw=0.5)

    figure.suptitle(f"Ebecal after calibration, 9.77 MHz full-scale sine at 250 MS/s (schematic, {corner})", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    print(f"wrote {picture}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_converter.py RUN_FOLDER PICTURE [CORNER]")
    run(lambda: main(*sys.argv[1:]))
