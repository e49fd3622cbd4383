# Coherent FFT figures of the transient benches

import math
import os
import re
import sys

import numpy as np

from lizard.measure import post, wrdata

F_LO = 4e9
F1 = 4.50e9
F2 = 4.55e9
PORT_OHM = 50.0
FLOOR_V = 1e-9
RELATIVE = 1e-6           # time step spread in steps, and distance from whole periods in cycles
COMPRESSION_DB = 1.0
COLUMNS = ("time", "v_src", "v_rfin", "v_lna", "v_if", "v_lo")

IF1 = F1 - F_LO
LOWER_IM3 = abs(2 * F1 - F2 - F_LO)
UPPER_IM3 = abs(2 * F2 - F1 - F_LO)
IM2 = F2 - F1
TRAN_TONES = sorted({IM2, LOWER_IM3, IF1, F2 - F_LO, UPPER_IM3,
                     F_LO, 2 * F1 - F2, F1, F2, 2 * F2 - F1})
COMPRESS_TONES = (IF1, F_LO, F1)
SWEEP_FILE = re.compile(r"compress_(\d+)\.txt")
USAGE = "usage: python3 -m lizard.measure.fft tran|compress [FOLDER] (default: $SIGNOFF_DIR)"


class FftError(RuntimeError):
    """A record that cannot be measured."""


def time_step(time):
    """The step of a uniform time grid of at least 2 samples."""
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise FftError(f"fewer than 2 samples, {time.size} in the record")
    span = time[-1] - time[0]
    if not span > 0:
        raise FftError("the record spans no time")
    step = span / (time.size - 1)

    # Name the first uneven step by the rows it joins
    uneven = np.flatnonzero(~(np.abs(np.diff(time) - step) < RELATIVE * step))
    if uneven.size:
        row = int(uneven[0]) + 1
        raise FftError(f"the time step is not uniform, rows {row} to {row + 1} are "
                       f"{time[row] - time[row - 1]:.6g} s apart against {step:.6g} s")
    return step


def coherent(time, frequencies):
    """The window the record spans once its closing sample is dropped; every frequency must fit it whole."""
    step = time_step(time)
    samples = len(time) - 1
    span = samples * step
    for frequency in frequencies:
        cycles = frequency * span
        if not abs(cycles - round(cycles)) < RELATIVE:
            raise FftError(f"a record of {span * 1e9:.6g} ns holds {cycles:.6f} periods of "
                           f"{frequency / 1e9:g} GHz, not a whole number")
        if not 0 < round(cycles) < samples / 2:
            raise FftError(f"{frequency / 1e9:g} GHz is not between zero and half the sample rate")
    return span


def tone(time, signal, frequency):
    """Peak amplitude at a coherent frequency from a rectangular-window DFT, at least FLOOR_V."""
    signal = np.asarray(signal, dtype=float)
    if signal.shape != np.shape(time):
        raise FftError(f"{signal.size} values against {np.size(time)} time points")
    span = coherent(time, [frequency])

    # Drop the closing sample, which repeats the phase of the first
    kept = signal[:-1]
    spectrum = np.fft.rfft(kept)
    amplitude = 2 * abs(spectrum[round(frequency * span)]) / kept.size
    return max(float(amplitude), FLOOR_V)


def available_dbm(emf_amplitude, resistance=PORT_OHM):
    """Power a source of this peak EMF delivers into a matched load, V^2 / (8 R), in dBm."""
    if not emf_amplitude > 0:
        raise FftError(f"source amplitude {emf_amplitude:.4g} V is not positive")
    return 10 * math.log10(emf_amplitude ** 2 / (8 * resistance) / 1e-3)


def ratio_db(numerator, denominator):
    return 20 * math.log10(numerator / denominator)


def intercept_dbm(input_dbm, fundamental, product, order):
    """Input intercept of an order-n product, from the input power and the two output amplitudes."""
    return input_dbm + ratio_db(fundamental, product) / (order - 1)


def read_record(path, frequencies):
    """The columns of a bench record, checked coherent at every frequency."""
    rows = wrdata.read_rows(path, len(COLUMNS), FftError)
    record = dict(zip(COLUMNS, rows.T))
    try:
        coherent(record["time"], frequencies)
    except FftError as error:
        raise FftError(f"{path}: {error}") from None
    return record


def tran(path):
    """Conversion gain, LNA gain, IIP3, IIP2 and feedthrough from the two-tone record."""
    record = read_record(path, TRAN_TONES)
    time, source, rfin, lna, output, lo = (record[name] for name in COLUMNS)

    # Measure the tones
    rf = tone(time, rfin, F1)
    fundamental = tone(time, output, IF1)
    third = max(tone(time, output, LOWER_IM3), tone(time, output, UPPER_IM3))
    second = tone(time, output, IM2)
    pin = available_dbm(tone(time, source, F1))

    # Print the figures
    return [f"pin_dbm = {pin:.6g}",
            f"cg_db = {ratio_db(fundamental, rf):.6g}",
            f"lna_gain_db = {ratio_db(tone(time, lna, F1), rf):.6g}",
            f"iip3_dbm = {intercept_dbm(pin, fundamental, third, 3):.6g}",
            f"iip2_dbm = {intercept_dbm(pin, fundamental, second, 2):.6g}",
            f"lo_rf_db = {ratio_db(tone(time, rfin, F_LO), tone(time, lo, F_LO)):.6g}",
            f"rf_if_db = {ratio_db(tone(time, output, F1), rf):.6g}"]


def sweep_files(folder):
    """The compress_NN.txt files of a folder, numbered from 00 without a gap."""
    if not os.path.isdir(folder):
        raise FftError(f"{folder}: no such folder")
    found = {}
    for name in os.listdir(folder):
        match = SWEEP_FILE.fullmatch(name)
        if match:
            found.setdefault(int(match.group(1)), []).append(name)
    if len(found) < 3:
        raise FftError(f"{folder}: {len(found)} compress_NN.txt files, need at least 3")
    numbers = sorted(found)
    if numbers != list(range(len(numbers))) or any(len(names) > 1 for names in found.values()):
        raise FftError(f"{folder}: the compress files are not numbered 00 to {len(numbers) - 1:02d} once each")
    return [os.path.join(folder, found[number][0]) for number in numbers]


def compression_point(powers, gains):
    """Input power where the gain first falls COMPRESSION_DB below that of the smallest input."""
    target = gains[0] - COMPRESSION_DB
    below = np.flatnonzero(np.asarray(gains) <= target)
    if below.size == 0:
        raise FftError(f"no compression within the sweep, the gain falls at most "
                       f"{gains[0] - min(gains):.3g} dB up to {powers[-1]:.4g} dBm")

    # Interpolate in dB between the points either side of the drop
    index = below[0]
    low, high = powers[index - 1], powers[index]
    before, after = gains[index - 1], gains[index]
    return low + (target - before) * (high - low) / (after - before)


def compress(folder):
    """P-1dB and the small-signal conversion gain from the single-tone sweep."""
    powers, gains = [], []
    for path in sweep_files(folder):
        record = read_record(path, COMPRESS_TONES)
        time = record["time"]
        power = available_dbm(tone(time, record["v_src"], F1))
        if powers and not power > powers[-1]:
            raise FftError(f"{path}: input {power:.6g} dBm does not rise above the previous {powers[-1]:.6g} dBm")
        powers.append(power)
        gains.append(ratio_db(tone(time, record["v_if"], IF1), tone(time, record["v_rfin"], F1)))
    return [f"p1db_dbm = {compression_point(powers, gains):.6g}",
            f"gain_small_db = {gains[0]:.6g}"]


KINDS = {"tran": lambda folder: tran(os.path.join(folder, "tran.txt")), "compress": compress}


def main(argv=None):
    return post.main("fft", KINDS, USAGE, FftError, argv)


if __name__ == "__main__":
    sys.exit(main())
