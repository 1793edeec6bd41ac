"""Plot the converter testbench's output over the sine, with the sampled codes."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).parent))
import stimulus  # noqa: E402
from converter import samples  # noqa: E402
from linearity import fit_line  # noqa: E402
from waves import read_wrdata  # noqa: E402


def main(folder, picture):
    print(f"reading {folder}/converter_wave.txt")
    wave = read_wrdata(Path(folder) / "converter_wave.txt", ["outp", "outn", "clk", "vdda", "vddd"])
    start = stimulus.take_time_ns(0) * 1e-9
    stop = stimulus.sample_time_ns(stimulus.SAMPLES - 1) * 1e-9 + 2e-9
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    codes = np.array(stimulus.sine_codes(), dtype=float)
    measured = samples(wave)
    offset, step = fit_line(codes, measured)
    times = np.array([stimulus.sample_time_ns(index) for index in range(stimulus.SAMPLES)])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(wave["time"][inside] * 1e9, (wave["outp"] - wave["outn"])[inside] * 1e3, lw=0.8, label="outp - outn")
    top.plot(times, measured * 1e3, ".", ms=3, label="read instants")
    top.set_ylabel("differential current (mA)")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(times, (measured - offset - step * codes) / step, ".-", ms=3, lw=0.5)
    bottom.set_ylabel("sampled error (LSB)")
    bottom.set_xlabel("time (ns)")
    bottom.axhline(1, color="grey", lw=0.5)
    bottom.axhline(-1, color="grey", lw=0.5)
    figure.suptitle("Ebecal at 250 MS/s after calibration, 9.77 MHz full-scale sine (schematic, tt)", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    print(f"wrote {picture}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_converter.py RUN_FOLDER PICTURE")
    main(*sys.argv[1:])
