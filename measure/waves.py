"""Reading ngspice wrdata files."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from linearity import MeasurementError

# d_cosim only warns on these, and the logic's outputs then stay undriven
COSIM_FAILURES = ("Unable to open input file", "mismatched XSPICE/co-simulator input counts")


def run_folder():
    """The folder of the current signoff run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise MeasurementError("SIGNOFF_DIR is not set to the run folder")
    return Path(folder)


def read_wrdata(path, names):
    """Time and one array per name from a wrdata file that holds (time, value) column pairs in that order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; the simulation wrote no waveform")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: not a table of numbers ({error})") from None
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise MeasurementError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds a value that is not a finite number")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {"time": time} | {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def check_cosim(text):
    """Fail on a co-simulation that did not load its logic."""
    for message in COSIM_FAILURES:
        if message.lower() in text.lower():
            raise MeasurementError(f"the ngspice log says '{message}', so the logic was not co-simulated")


def log_figures(text, patterns):
    """The last value that each named pattern finds in an ngspice log; a missing one fails."""
    figures = {}
    for name, pattern in patterns.items():
        found = re.findall(pattern, text)
        if not found:
            raise MeasurementError(f"the ngspice log has no line for {name}; did the run end?")
        figures[name] = float(found[-1])
    return figures


def run(main):
    """Run a measurement's main, turning a measurement error into a message and a failing exit."""
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
