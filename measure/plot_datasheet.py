"""Plot the datasheet's curves from a sign-off run folder."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).parent))
from linearity import MeasurementError, dnl, inl  # noqa: E402
from linearity_bench import calibration_report, read_sweeps, value, windows  # noqa: E402
from settle import MeasureError, falling_edges, load_waveforms  # noqa: E402
from waves import run  # noqa: E402

DPI = 90


def runs(folder, bench, log):
    """Run folders of one bench that hold the given log, by name."""
    found = sorted(path.parent for path in (Path(folder) / bench).glob(f"*/{log}"))
    if not found:
        raise MeasurementError(f"{Path(folder) / bench}: no run folder holds {log}")
    return found


def worst(folders, log, figure, lowest=False):
    """The run folder whose log prints the largest (or lowest) value of a figure."""
    values = {folder: value((folder / log).read_text(errors="replace"), figure) for folder in folders}
    pick = min(values, key=values.get) if lowest else max(values, key=values.get)
    print(f"{figure}: {', '.join(f'{path.name} {number:.4g}' for path, number in values.items())}; "
          f"plotting {pick.name}", flush=True)
    return pick, values[pick]


def plot_linearity(folder, picture):
    sample, _ = worst(runs(folder, "linearity", "command.log"), "command.log", "inl_after_lsb")
    errors, _ = calibration_report((sample / "calibration.log").read_text(errors="replace"))
    width, lows = windows(errors)
    _, _, sweeps = read_sweeps(sample, width, lows)
    codes = np.arange(1024)

    figure, (static, steps) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    static.plot(codes, inl(sweeps["before"]), lw=0.7, label="before calibration")
    static.plot(codes, inl(sweeps["after"]), lw=0.9, label="after calibration")
    static.set_ylabel("INL (LSB)")
    static.legend(loc="upper left", fontsize=7)
    steps.plot(codes[1:], dnl(sweeps["before"]), lw=0.5, label="before calibration")
    steps.plot(codes[1:], dnl(sweeps["after"]), lw=0.7, label="after calibration")
    for limit in (-0.5, 0.5):
        steps.axhline(limit, color="grey", lw=0.5, ls="--")
    steps.set_ylabel("DNL (LSB)")
    steps.set_xlabel("code")
    steps.legend(loc="upper left", fontsize=7)
    figure.suptitle(f"Endpoint INL and DNL, worst sample {sample.name} (schematic blocks, extracted array, DC)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=DPI)
    print(f"wrote {picture}", flush=True)


def plot_spectrum(folder, picture, samples_file):
    sample, sfdr = worst(runs(folder, "model", "command.log"), "command.log", "sfdr_dbc", lowest=True)
    try:
        record = np.loadtxt(sample / samples_file, ndmin=1)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{sample / samples_file}: {error}") from None
    record = record - np.mean(record)
    power = np.abs(np.fft.rfft(record)) ** 2
    carrier = np.max(power)
    frequency = np.arange(power.size) * 250.0 / record.size
    level = 10 * np.log10(np.maximum(power / carrier, 1e-16))

    figure, axis = plt.subplots(figsize=(7, 3.6))
    axis.plot(frequency[1:], level[1:], lw=0.6)
    axis.axhline(-sfdr, color="grey", lw=0.5, ls="--", label=f"largest spur, SFDR {sfdr:.1f} dBc")
    axis.axhline(-60, color="red", lw=0.5, ls=":", label="limit, 60 dBc")
    axis.set_ylim(-130, 5)
    axis.set_xlim(0, 125)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.legend(loc="upper right", fontsize=7)
    axis.set_title(f"Model output spectrum, {sample.name}, {record.size} samples at 250 MS/s\n"
                   "(real-number model, parameters from the schematic blocks and the extracted array)", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=DPI)
    print(f"wrote {picture}", flush=True)


def plot_step(folder, picture):
    corner, settle = worst(runs(folder, "settle", "post.log"), "post.log", "settle_ns")
    try:
        waves = load_waveforms(corner / "settle.txt")
    except MeasureError as error:
        raise MeasurementError(str(error)) from None
    time = waves["time"]
    edges = falling_edges(time, waves["clk_dac"])
    code = np.rint(np.interp(edges, time, waves["code"])).astype(int)
    steps = [k for k in range(1, len(edges)) if {code[k - 1], code[k]} == {0, 1023}]
    if len(steps) < 2:
        raise MeasurementError(f"{corner / 'settle.txt'}: no full-scale step each way")

    # the differential voltage across the 50 ohm loads, and its distance from the final level in LSB
    swing = (waves["outn"] - waves["outp"]) * 1e3
    lsb = (np.max(swing) - np.min(swing)) / 1023
    figure, axes = plt.subplots(2, 2, figsize=(7, 4.8), sharex=True)
    for column, index in enumerate(steps[:2]):
        start = edges[index]
        inside = (time > start - 0.5e-9) & (time < start + 3.5e-9)
        after = (time > start + 3.5e-9) & (time < start + 4e-9)
        final = np.mean(swing[after]) if np.any(after) else swing[inside][-1]
        axes[0, column].plot((time[inside] - start) * 1e9, swing[inside], lw=0.8)
        axes[0, column].set_title(f"code {code[index - 1]} to {code[index]}", fontsize=8)
        axes[1, column].plot((time[inside] - start) * 1e9, (swing[inside] - final) / lsb, lw=0.8)
        for band in (-0.5, 0.5):
            axes[1, column].axhline(band, color="grey", lw=0.5, ls="--")
        axes[1, column].set_ylim(-4, 4)
        axes[1, column].set_xlabel("time after the falling clock edge (ns)")
    axes[0, 0].set_ylabel("outn - outp (mV)")
    axes[1, 0].set_ylabel("from final level (LSB)")
    figure.suptitle(f"Full-scale step, {corner.name}, settles in {settle:.2f} ns (extracted array, schematic drivers)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=DPI)
    print(f"wrote {picture}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the spec folder of a sign-off run, such as build/signoff/ebecal/spec")
    parser.add_argument("--out", default="doc", help="folder for the pictures")
    parser.add_argument("--samples-file", default="tone.txt", help="the model testbench's record of the tone")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    plot_linearity(arguments.folder, out / "linearity_worst.png")
    plot_spectrum(arguments.folder, out / "model_spectrum.png", arguments.samples_file)
    plot_step(arguments.folder, out / "step_extracted.png")


if __name__ == "__main__":
    run(main)
