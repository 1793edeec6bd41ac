#!/usr/bin/env python3
# Settling time and glitch area

import os
import sys

import numpy as np

COLUMNS = ("time", "outp", "outn", "clk_dac", "code")
FULL_SCALE = 1023
MIDCODE = (511, 512)
BAND_LSB = 0.5


class MeasureError(Exception):
    pass


def say(text):
    print(f"settle: {text}", flush=True)


def load_waveforms(path, columns=COLUMNS):
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file at {path}")
    with open(path) as handle:
        header = handle.readline().split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)} (header: {' '.join(header) or 'empty'})")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} holds a line that is not numbers: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has {data.shape[0]} rows of {data.shape[1]} columns, expected {len(header)} columns and at least 10 rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    waves = {name: data[:, header.index(name)] for name in columns}

    # Drop repeated time points, which ngspice writes at breakpoints
    keep = np.concatenate(([True], np.diff(waves["time"]) > 0))
    if np.any(np.diff(waves["time"]) < 0):
        raise MeasureError(f"time in {path} runs backwards")
    return {name: wave[keep] for name, wave in waves.items()}


def falling_edges(time, clock):
    threshold = 0.5 * (clock.min() + clock.max())
    index = np.nonzero((clock[:-1] >= threshold) & (clock[1:] < threshold))[0]
    fraction = (clock[index] - threshold) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def code_events(time, code, edges):
    """Return (edge time, old code, new code) for every falling edge that latches a new code."""
    latched = np.rint(np.interp(edges, time, code)).astype(int)
    return [(edges[k], latched[k - 1], latched[k]) for k in range(1, len(edges)) if latched[k] != latched[k - 1]]


def mean_over(time, value, start, stop):
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def settling_time(time, value, start, stop, final, band):
    inside = (time > start) & (time < stop)
    error = np.abs(value[inside] - final)
    times = time[inside]
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        raise MeasureError(f"the step at {start * 1e9:.3f} ns never leaves the {band * 1e6:.1f} uV band")
    last = outside[-1]
    if last == error.size - 1:
        say(f"warning: the step at {start * 1e9:.3f} ns is still outside the band when the code changes again")
        return stop - start
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last]) - start


def glitch_area(time, value, start, stop, before, after):
    """Absolute area between the output and an ideal step placed at its last midpoint crossing."""
    grid = np.linspace(start, stop, 40001)
    wave = np.interp(grid, time, value)
    midpoint = 0.5 * (before + after)
    side = np.sign(wave - midpoint)
    crossings = np.nonzero(side[:-1] * side[1:] < 0)[0]
    if crossings.size == 0:
        raise MeasureError(f"the midcode step at {start * 1e9:.3f} ns never crosses its midpoint")
    step_time = grid[crossings[-1] + 1]
    ideal = np.where(grid < step_time, before, after)
    deviation = wave - ideal
    step = grid[1] - grid[0]
    absolute = float(np.sum(np.abs(deviation[:-1]) + np.abs(deviation[1:])) * step / 2)
    net = float(np.sum(deviation[:-1] + deviation[1:]) * step / 2)
    return absolute, net


def measure(path):
    say(f"reading {path}")
    waves = load_waveforms(path)
    time = waves["time"]
    differential = waves["outn"] - waves["outp"]
    say(f"{time.size} points from {time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns")

    # Find the clock edges and the codes they latch
    edges = falling_edges(time, waves["clk_dac"])
    if edges.size < 3:
        raise MeasureError(f"found {edges.size} falling clock edges, need at least 3")
    period = float(np.median(np.diff(edges)))
    events = code_events(time, waves["code"], edges)
    say(f"{edges.size} falling clock edges, period {period * 1e9:.3f} ns, {len(events)} code changes")
    ends = [event[0] for event in events[1:]] + [time[-1]]
    holds = [(start, stop, old, new) for (start, old, new), stop in zip(events, ends)]
    for start, stop, old, new in holds:
        say(f"code {old} to {new} at {start * 1e9:.3f} ns, held {(stop - start) * 1e9:.2f} ns")
        if stop - start < 2 * period:
            raise MeasureError(f"code {new} is held {(stop - start) * 1e9:.2f} ns, shorter than two periods")

    # Scale the LSB from the full-scale codes of this run
    final = {(start, new): mean_over(time, differential, stop - period, stop) for start, stop, old, new in holds}
    rising = [hold for hold in holds if hold[2:] == (0, FULL_SCALE)]
    falling = [hold for hold in holds if hold[2:] == (FULL_SCALE, 0)]
    if not rising or not falling:
        raise MeasureError(f"need a full-scale step both ways (0 to {FULL_SCALE} and back), found {len(rising)} up and {len(falling)} down")
    top = np.mean([final[(hold[0], hold[3])] for hold in rising])
    bottom = np.mean([final[(hold[0], hold[3])] for hold in falling])
    lsb = (top - bottom) / FULL_SCALE
    if lsb <= 0:
        raise MeasureError(f"outn - outp falls by {-(top - bottom) * 1e3:.3f} mV from code 0 to {FULL_SCALE}; outp and outn are swapped")
    say(f"full scale {(top - bottom) * 1e3:.3f} mV differential, LSB {lsb * 1e6:.2f} uV, band {BAND_LSB} LSB")

    # Settle each full-scale step to half an LSB
    settle = {}
    for name, group in (("rise", rising), ("fall", falling)):
        times = [settling_time(time, differential, start, stop, final[(start, new)], BAND_LSB * lsb)
                 for start, stop, old, new in group]
        settle[name] = max(times)
        say(f"full-scale {name} settles in {settle[name] * 1e9:.4f} ns")

    # Integrate the midcode glitch over one period
    glitch = {}
    for name, (old, new) in (("up", MIDCODE), ("down", MIDCODE[::-1])):
        for start, stop, first, second in holds:
            if (first, second) != (old, new):
                continue
            before = mean_over(time, differential, start - period / 4, start)
            absolute, net = glitch_area(time, differential, start, start + period, before, final[(start, new)])
            glitch[name] = max(glitch.get(name, 0.0), absolute)
            say(f"midcode {old} to {new} at {start * 1e9:.3f} ns: step {(final[(start, new)] - before) / lsb:.3f} LSB, "
                f"absolute area {absolute * 1e12:.4f} pV*s, net {net * 1e12:.4f} pV*s")
    if not glitch:
        raise MeasureError(f"no midcode step ({MIDCODE[0]} to {MIDCODE[1]} or back) in the run")

    return {
        "lsb_uv": lsb * 1e6,
        "settle_rise_ns": settle["rise"] * 1e9,
        "settle_fall_ns": settle["fall"] * 1e9,
        "settle_ns": max(settle.values()) * 1e9,
        **{f"glitch_{name}_pvs": area * 1e12 for name, area in glitch.items()},
        "glitch_pvs": max(glitch.values()) * 1e12,
    }


def run_measurement(argv, name, file_name, measure_file):
    """Measure the waveform file given, or the run folder's own, and print its figures."""
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], file_name)
    else:
        print(f"{name}: error: give a waveform file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure_file(path)
    except MeasureError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}")
    return 0


def main(argv):
    return run_measurement(argv, "settle", "settle.txt", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
