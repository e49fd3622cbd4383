# Gain, S11 and noise figure over the band

import os
import sys

import numpy as np

from lizard.measure import post, wrdata

BAND = (3.1e9, 5.0e9)
SPOTS = {"3g1": 3.1e9, "4g5": 4.5e9, "5g": 5.0e9}
RELATIVE = 1e-6           # a sweep point this close to a band edge or spot counts as on it
BOLTZMANN = 1.380649e-23
T0 = 290.0
PORT_OHM = 50.0
USAGE = "usage: python3 -m lizard.measure.band ac|noise [FOLDER] (default: $SIGNOFF_DIR)"


class BandError(RuntimeError):
    """A sweep that cannot be measured."""


def read_rows(path, columns):
    return wrdata.read_rows(path, columns, BandError)


def in_band(frequency):
    """Mask of the sweep points from 3.1 to 5 GHz; both edges must be swept."""
    if np.any(np.diff(frequency) <= 0):
        raise BandError("the frequencies do not rise")
    low, high = BAND
    for edge in BAND:
        if not np.any(np.abs(frequency - edge) <= RELATIVE * edge):
            raise BandError(f"no sweep point at {edge / 1e9:g} GHz")
    return (frequency >= low * (1 - RELATIVE)) & (frequency <= high * (1 + RELATIVE))


def at(frequency, values, spot):
    """The value at a swept frequency."""
    hits = np.flatnonzero(np.abs(frequency - spot) <= RELATIVE * spot)
    if hits.size != 1:
        raise BandError(f"no single sweep point at {spot / 1e9:g} GHz")
    return values[hits[0]]


def ac(path):
    """gain_min_db, s11_max_db and the gain at three spots, from frequency, gain (dB) and S11 (dB) columns."""
    rows = read_rows(path, 4)
    frequency, gain, again, s11 = rows.T
    if not np.array_equal(frequency, again):
        raise BandError(f"{path}: the two frequency columns differ")
    band = in_band(frequency)
    worst_gain = int(np.argmin(np.where(band, gain, np.inf)))
    worst_s11 = int(np.argmax(np.where(band, s11, -np.inf)))
    lines = [f"gain_min_db = {gain[worst_gain]:.9g}",
             f"gain_min_ghz = {frequency[worst_gain] / 1e9:.4g}",
             f"s11_max_db = {s11[worst_s11]:.9g}",
             f"s11_max_ghz = {frequency[worst_s11] / 1e9:.4g}"]
    lines += [f"gain_{name}_db = {at(frequency, gain, spot):.9g}" for name, spot in SPOTS.items()]
    return lines


def noise_figure_db(density):
    """NF from the input-referred noise density (V/sqrt(Hz)) of a noiseless port, the port added at 290 K."""
    density = np.asarray(density, dtype=float)
    if np.any(density < 0):
        raise BandError("a noise density is negative")
    source = 4 * BOLTZMANN * T0 * PORT_OHM
    return 10 * np.log10(1 + density ** 2 / source)


def noise(path):
    """nf_max_db from frequency and inoise_spectrum columns."""
    rows = read_rows(path, 2)
    frequency, density = rows.T
    band = in_band(frequency)
    figure = noise_figure_db(density)
    worst = int(np.argmax(np.where(band, figure, -np.inf)))
    return [f"nf_max_db = {figure[worst]:.9g}",
            f"nf_max_ghz = {frequency[worst] / 1e9:.4g}",
            f"nf_min_db = {float(np.min(figure[band])):.9g}"]


KINDS = {"ac": lambda folder: ac(os.path.join(folder, "ac.txt")),
         "noise": lambda folder: noise(os.path.join(folder, "noise.txt"))}


def main(argv=None):
    return post.main("band", KINDS, USAGE, BandError, argv)


if __name__ == "__main__":
    sys.exit(main())
