"""Reading ngspice wrdata files."""

import os
import sys
from pathlib import Path

import numpy as np

from linearity import MeasurementError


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


def run(main):
    """Run a measurement's main, turning a measurement error into a message and a failing exit."""
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
