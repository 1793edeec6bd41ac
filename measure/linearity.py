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


def table_shift(before, after, entry):
    """Change of outp - outn at code 0 between the sweep before the table and the one with it.

    Returns the measured and the expected change in calibration DAC steps (LSB/4). The LSB is the
    before sweep's own full scale over 1023 codes, and the differential level moves two LSB a code. The
    entry moves one step from outn to outp per code above 64, which changes the difference by two steps.
    """
    before = _levels(before, "before", 1024)
    after = _levels(after, "after", 1024)
    if not np.isfinite(entry) or entry != int(entry) or not 0 <= entry <= 127:
        raise MeasurementError(f"entry: {entry} is not a calibration DAC code")
    step = endpoint_lsb(before) / 2 / 4
    return (after[0] - before[0]) / step, 2.0 * (entry - 64)


def table_shift_tolerance(expected):
    """Allowed distance, in steps, of a measured table shift from the expected one.

    One step covers the calibration DAC's differential error between two codes, and a tenth of the shift
    its gain error (the half-size source has about 3% sigma)."""
    return 1.0 + 0.1 * abs(expected)


def check_table_shift(measured, expected):
    """Fail unless the table shift measured at code 0 matches the stored entry."""
    tolerance = table_shift_tolerance(expected)
    if not abs(measured - expected) <= tolerance:
        raise MeasurementError(f"outp - outn at code 0 moved by {measured:.2f} steps with the table, expected "
                               f"{expected:.0f} +- {tolerance:.2f}; is the calibration DAC routed to the outputs?")
    return tolerance


def trim_distance(unit_error, crossings):
    """Distance in codes of a unit's centred balance from the mean of its two DC crossings.

    The controller reports d = 126 - (k0 + k1), where each SAR code k is the code just below its
    crossing, so the centred balance (127 - d) / 2 = (k0 + k1 + 1) / 2 lies within half a code of the
    crossings' mean for a perfect search."""
    crossings = _levels(crossings, "crossings", count=2, least=2)
    if not np.isfinite(unit_error) or unit_error != int(unit_error):
        raise MeasurementError(f"unit error: {unit_error} is not a whole number of steps")
    return (127 - unit_error) / 2 - float(np.mean(crossings))


def trim_error(unit_errors, crossings):
    """Largest trim distance over the units, from lists of unit errors and pairs of crossings."""
    if len(unit_errors) != len(crossings) or not unit_errors:
        raise MeasurementError(f"{len(unit_errors)} unit errors and {len(crossings)} pairs of crossings")
    return max(abs(trim_distance(error, pair)) for error, pair in zip(unit_errors, crossings))
