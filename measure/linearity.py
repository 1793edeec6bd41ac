"""Static linearity and sampled-error figures of the converter."""

import numpy as np


class MeasurementError(ValueError):
    """The input cannot give a figure."""


def _levels(values, name="levels", count=None, least=3):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasurementError(f"{name}: need a list of at least {least} numbers, got shape {array.shape}")
    if count is not None and array.size != count:
        raise MeasurementError(f"{name}: need {count} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: holds a value that is not a finite number")
    return array


def endpoint_lsb(levels):
    """Step of the straight line through the first and last level."""
    levels = _levels(levels)
    step = (levels[-1] - levels[0]) / (levels.size - 1)
    if step == 0:
        raise MeasurementError("levels: first and last level are equal, so there is no full scale")
    return step


def inl(levels):
    """Endpoint INL of every code, in LSB of the levels' own full scale."""
    levels = _levels(levels)
    step = endpoint_lsb(levels)
    return (levels - levels[0]) / step - np.arange(levels.size)


def dnl(levels):
    """DNL of every step between adjacent codes, in LSB of the levels' own full scale."""
    levels = _levels(levels)
    return np.diff(levels) / endpoint_lsb(levels) - 1.0


def peak(values):
    """The value of largest magnitude, with its sign."""
    values = _levels(values, "values", least=1)
    return float(values[np.argmax(np.abs(values))])


def fit_line(codes, values):
    """Least-squares offset and step of values against codes."""
    codes = _levels(codes, "codes")
    values = _levels(values, "values", codes.size)
    if np.ptp(codes) == 0:
        raise MeasurementError("codes: all equal, so no step can be fitted")
    step, offset = np.polyfit(codes, values, 1)
    if step == 0:
        raise MeasurementError("values: no change with code")
    return offset, step


def sampled_error(codes, values):
    """Error of each sample from the fitted line, in LSB of the fitted step."""
    codes = _levels(codes, "codes")
    values = _levels(values, "values", codes.size)
    offset, step = fit_line(codes, values)
    return (values - offset - step * codes) / step


def crossing(codes, differences):
    """Fractional code at which a monotonic difference changes sign, by linear interpolation.

    The first sign change is taken; differences that never change sign give an error."""
    codes = _levels(codes, "codes")
    differences = _levels(differences, "differences", codes.size)
    signs = np.sign(differences)
    changes = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    changes = [index for index in changes if differences[index] != differences[index + 1]]
    if not changes:
        raise MeasurementError("differences: no sign change, so the balance lies outside the searched codes")
    index = changes[0]
    low, high = differences[index], differences[index + 1]
    return float(codes[index] + (codes[index + 1] - codes[index]) * low / (low - high))
