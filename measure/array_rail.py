#!/usr/bin/env python3
# Unit spread and source rise of the drawn array's source return

import os
import sys

import numpy as np

from settle import MeasureError, run_measurement

UNITS = 15
STATE = 3e-9                   # one switch state of benches/array_rail.sp
LSB = 4e-3 / 1023
UNIT = 64 * LSB                # one MSB unit, 250.2 uA
SOURCE_NET = "v(xarray.vssa"   # pieces of the array's vssa net in the extracted wiring


def say(text):
    print(f"array_rail: {text}", flush=True)


def read_raw(path):
    """Names and values (points x variables) of an ngspice ASCII raw file."""
    if not os.path.isfile(path):
        raise MeasureError(f"no raw file at {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:") + 1
        stop = lines.index("Values:")
    except (KeyError, ValueError):
        raise MeasureError(f"{path} is not an ngspice ASCII raw file") from None
    if header.get("Flags") != "real":
        raise MeasureError(f"{path} holds {header.get('Flags', 'no')} values, expected real ones")

    # Read the variable list
    names = []
    for line in lines[start:stop]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise MeasureError(f"{path}: unreadable variable line '{line.strip()}'")
        names.append(fields[1])
    if len(names) != count:
        raise MeasureError(f"{path} lists {len(names)} variables, its header {count}")

    # Read each point: its index, then one value a variable
    tokens = " ".join(lines[stop + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path} holds {len(tokens)} numbers, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path} numbers its points out of order")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not finite")
    return names, table[:, 1:]


def measure(path):
    say(f"reading {path}")
    names, values = read_raw(path)
    for needed in ("time", "i(vmp)", "i(vmr)"):
        if needed not in names:
            raise MeasureError(f"{path} lacks {needed}")
    time = values[:, names.index("time")]
    ends = STATE * np.arange(UNITS + 2)
    if time.size != ends.size or np.max(np.abs(time - ends)) > 1e-12:
        raise MeasureError(f"{path} holds {time.size} points, expected the ends of {UNITS + 1} "
                           f"states of {STATE * 1e9:g} ns")
    sources = [index for index, name in enumerate(names) if name.startswith(SOURCE_NET)]
    if not sources:
        raise MeasureError(f"{path} holds no piece of the array's vssa net: is the wiring extracted "
                           "with resistance?")
    say(f"{len(sources)} pieces of vssa, {values.shape[0]} points")

    # Read each unit alone on outp at the end of its state. Every unit starts on outn, and each
    # state must move one whole unit onto outp, so that a spread is read between working units.
    outp = values[:, names.index("i(vmp)")]
    if abs(outp[1]) > 0.01 * UNIT:
        raise MeasureError(f"{outp[1] * 1e6:.3f} uA on outp with every unit on outn")
    units = outp[2:]
    for unit, current in enumerate(units):
        if current < 0.1 * UNIT:
            raise MeasureError(f"unit {unit} puts {current * 1e6:.3f} uA on outp: it is not switched "
                               "or not biased")
    low, high = int(np.argmin(units)), int(np.argmax(units))
    say(f"lowest unit {low}: {units[low] * 1e6:.3f} uA, highest unit {high}: {units[high] * 1e6:.3f} uA")

    # Take the highest piece over every state: current enters the return only at the sources
    rise = values[1:, sources].max()
    return {
        "unit_spread_lsb": (units[high] - units[low]) / LSB,
        "source_rise_mv": rise * 1e3,
        "unit_min_ua": units[low] * 1e6,
        "unit_max_ua": units[high] * 1e6,
        "ref_ninth_ua": values[1, names.index("i(vmr)")] / 9 * 1e6,
    }


def main(argv):
    return run_measurement(argv, "array_rail", "array_rail.raw", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
