#!/usr/bin/env python3
# Settling of the drawn array's full-scale step

import sys

import numpy as np

from settle import MeasureError, falling_edges, load_waveforms, mean_over, run_measurement, settling_time

COLUMNS = ("time", "clk_pin", "d_pin", "diff", "vgate", "vcas")
BAND_A = 0.5 * 2 * 4e-3 / 1023     # half an LSB of the differential output current


def say(text):
    print(f"array_step: {text}", flush=True)


def load(path):
    return load_waveforms(path, COLUMNS)


def measure(path):
    say(f"reading {path}")
    waves = load(path)
    time = waves["time"]
    current = waves["diff"]
    edges = falling_edges(time, waves["clk_pin"])
    say(f"{time.size} points, {edges.size} falling clock edges")

    # Find the edges that latch a new data level
    threshold = 0.5 * (waves["d_pin"].min() + waves["d_pin"].max())
    latched = np.interp(edges, time, waves["d_pin"]) > threshold
    steps = [edges[k] for k in range(1, edges.size) if latched[k] != latched[k - 1]]
    if len(steps) != 2:
        raise MeasureError(f"expected a step up and a step down, found {len(steps)} steps")
    ends = steps[1:] + [time[-1]]

    # Settle each step to half an LSB of its final current
    figures = {}
    for name, start, stop in zip(("rise", "fall"), steps, ends):
        final = mean_over(time, current, stop - 1e-9, stop)
        before = mean_over(time, current, start - 1e-9, start)
        seconds = settling_time(time, current, start, stop, final, BAND_A)
        say(f"{name} at {start * 1e9:.3f} ns: {before * 1e3:.4f} to {final * 1e3:.4f} mA, "
            f"within {BAND_A * 1e6:.3f} uA after {seconds * 1e9:.4f} ns")
        figures[f"settle_{name}_ns"] = seconds * 1e9
        if name == "rise":
            figures["fullscale_ma"] = (final - before) / 2 * 1e3
    figures["settle_ns"] = max(figures["settle_rise_ns"], figures["settle_fall_ns"])
    figures["vgate_v"] = float(np.interp(steps[0], time, waves["vgate"]))
    figures["vcas_v"] = float(np.interp(steps[0], time, waves["vcas"]))
    return figures


def main(argv):
    return run_measurement(argv, "array_step", "array_step.txt", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
