"""Spurious-free dynamic range of a coherent tone."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from linearity import MeasurementError  # noqa: E402

LEAST_SAMPLES = 4096
# A tone off its bin by 1e-4 cycles leaks about -80 dBc into each neighbouring bin. A spur of the
# converter lands on one side at most, so leakage is declared only where both neighbours reach it.
LEAKAGE_DBC = -80.0


@dataclass
class Spectrum:
    sfdr_dbc: float
    carrier_bin: int
    spur_bin: int
    leakage_dbc: float


def power_spectrum(samples):
    """Power of bins 0 to N/2 of a rectangular-window DFT, the mean removed."""
    values = np.asarray(samples, dtype=float)
    spectrum = np.abs(np.fft.rfft(values - np.mean(values))) ** 2
    return spectrum


def _record(samples):
    try:
        values = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"samples: not a list of numbers ({error})") from None
    if values.ndim != 1:
        raise MeasurementError(f"samples: need one column of numbers, got shape {values.shape}")
    if values.size < LEAST_SAMPLES:
        raise MeasurementError(f"samples: {values.size} samples, need at least {LEAST_SAMPLES}")
    if values.size % 2:
        raise MeasurementError(f"samples: {values.size} samples, need an even count")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("samples: holds a value that is not a finite number")
    return values


def _cycles(cycles, count):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        if not (isinstance(cycles, (float, np.floating)) and math.isfinite(cycles) and cycles == int(cycles)):
            raise MeasurementError(f"cycles: {cycles!r} is not a whole number of cycles")
    cycles = int(cycles)
    if not 0 < cycles < count // 2:
        raise MeasurementError(f"cycles: {cycles} lies outside 1 to {count // 2 - 1} for {count} samples")
    if math.gcd(cycles, count) != 1:
        raise MeasurementError(f"cycles: {cycles} shares a factor with {count} samples, so the record repeats "
                               "sooner and its harmonics fall on one another")
    return cycles


def sfdr(samples, cycles):
    """Carrier power over the largest other bin between DC and half the sample rate, in dB.

    The record must hold a whole number of the tone's cycles, prime to its length. DC is not a spur."""
    values = _record(samples)
    carrier = _cycles(cycles, values.size)
    power = power_spectrum(values)
    if power[carrier] <= 0:
        raise MeasurementError(f"the record has no tone at bin {carrier}")

    # check the tone and its coherence
    largest = 1 + int(np.argmax(power[1:]))
    if largest != carrier:
        raise MeasurementError(f"the largest bin is {largest}, not the tone's bin {carrier}; is the cycle count right?")
    neighbours = min(power[carrier - 1], power[carrier + 1]) if carrier > 1 else power[carrier + 1]
    leakage = 10 * math.log10(neighbours / power[carrier]) if neighbours > 0 else -math.inf
    if leakage > LEAKAGE_DBC:
        raise MeasurementError(f"both bins beside the tone hold {leakage:.1f} dBc or more, so the record is not "
                               f"coherent (limit {LEAKAGE_DBC:.0f} dBc)")

    # find the largest spur
    others = power.copy()
    others[0] = 0.0
    others[carrier] = 0.0
    spur = int(np.argmax(others))
    if others[spur] <= 0:
        raise MeasurementError("the record has no spur above zero, so no SFDR can be given")
    return Spectrum(10 * math.log10(power[carrier] / others[spur]), carrier, spur, leakage)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: sfdr.py SAMPLES_FILE CYCLES")
    try:
        samples = np.loadtxt(sys.argv[1], ndmin=1)
        cycles = float(sys.argv[2])
        result = sfdr(samples, cycles)
    except (OSError, ValueError) as error:
        sys.exit(f"sfdr: {error}")
    print(f"sfdr_dbc = {result.sfdr_dbc:.2f}")
    print(f"spur_bin = {result.spur_bin}")


if __name__ == "__main__":
    main()
