# Loop gain and amplifier output range

import math

import numpy as np

from lizard.measure import wrdata


class LoopError(RuntimeError):
    """A loop or transfer record that cannot be measured."""


def read_columns(path, columns):
    rows = wrdata.read_rows(path, columns, LoopError)
    if len(rows) < 2:
        raise LoopError(f"{path}: {len(rows)} rows, need at least 2")
    return rows


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain T(f).

    T is taken with the sign that makes it positive at low frequency for a
    negative-feedback loop, so the margin is 180 degrees plus its phase at
    the first unity crossing.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies do not rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above one")
    if gain[0].real <= 0:
        raise LoopError("loop gain is not positive at the lowest frequency, so the loop is not negative feedback")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise LoopError(f"loop gain stays above one up to {frequency[-1]:.3g} Hz")

    # Interpolate the crossing in log frequency and log magnitude
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    x0, x1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
    y0, y1 = math.log10(magnitude[index - 1]), math.log10(magnitude[index])
    share = y0 / (y0 - y1)
    crossing = 10 ** (x0 + share * (x1 - x0))
    angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return crossing, 180 + angle


def loop_file(path):
    """Phase margin from a wrdata file of a complex loop gain (f, re, im)."""
    rows = read_columns(path, 3)
    frequency, real, imaginary = rows.T
    crossing, margin = phase_margin(frequency, real + 1j * imaginary)
    return abs(complex(real[0], imaginary[0])), crossing, margin


def output_range(vin, vout, fraction=0.5):
    """Lowest and highest output at which the gain is at least `fraction` of its peak."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if np.any(np.diff(vin) <= 0):
        raise LoopError("the input sweep does not rise")
    slope = np.abs(np.gradient(vout, vin))
    peak = int(np.argmax(slope))
    if peak in (0, len(slope) - 1):
        raise LoopError("the gain peaks at the end of the sweep, so the sweep does not cover the output range")
    limit = fraction * slope[peak]

    # Walk out from the peak to the first point under the limit on each side
    low = peak
    while low > 0 and slope[low - 1] >= limit:
        low -= 1
    high = peak
    while high < len(slope) - 1 and slope[high + 1] >= limit:
        high += 1
    if low == 0 or high == len(slope) - 1:
        raise LoopError("the gain stays above the limit at the end of the sweep")
    ends = sorted((vout[low], vout[high]))
    return ends[0], ends[1], slope[peak]


def transfer_file(path, fraction=0.5):
    """Output range from a wrdata file of a DC sweep (vin, vout)."""
    rows = read_columns(path, 2)
    return output_range(rows[:, 0], rows[:, 1], fraction)
