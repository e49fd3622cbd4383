# Coherent FFT post-processing of the tran and compress benches

import math
import re

import numpy as np
import pytest

from lizard.measure import fft
from tests.conftest import printed, run_module

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TRAN_NAMES = {"pin_dbm", "cg_db", "lna_gain_db", "iip3_dbm", "iip2_dbm", "lo_rf_db", "rf_if_db"}

# Receiver stand-in: a polynomial from RFIN to the I IF output
A1 = 12.0
A2 = 0.6
A3 = -150.0
EMF = 4e-3                    # per tone
MATCH = 0.45                  # RFIN amplitude over the EMF, a little off a perfect match
RFIN = MATCH * EMF
LNA_GAIN = 8.0
RF_LEAK = 30e-6               # 4.5 GHz at the IF output
LO_LEAK = 0.5e-3              # 4 GHz at RFIN
VDD = 1.2
LO_FUNDAMENTAL = 2 * VDD / math.pi * math.sin(math.pi / 4)   # of a 25% pulse


def grid(step=1e-12, start=10e-9, stop=30e-9):
    """The linearized time points, both ends included."""
    return start + step * np.arange(round((stop - start) / step) + 1)


def wave(time, components):
    """A sum of cosines, {frequency: amplitude}, each at its own fixed phase."""
    return sum(amplitude * np.cos(2 * math.pi * frequency * time + frequency * 1e-9)
               for frequency, amplitude in components.items())


def pulse_harmonics(count=3):
    """The first harmonics of the 4 GHz LO drive."""
    return {n * fft.F_LO: 2 * VDD / (n * math.pi) * math.sin(n * math.pi / 4) for n in range(1, count + 1)}


def row(values):
    # Match wrdata, which prints every value as "% .8e " and ends the line there
    return "".join(f"{value: .8e} " for value in values) + "\n"


def write(path, columns):
    table = np.column_stack(columns)
    path.write_text("".join(row(values) for values in table))
    return path


def tran_columns(time, tones=(fft.F1, fft.F2), output=True):
    """Two-tone record whose IF products follow the polynomial, the product at 2 first - second at full size."""
    first, second = tones
    fundamental = A1 * RFIN + 9 / 4 * A3 * RFIN ** 3
    third = 3 / 4 * abs(A3) * RFIN ** 3
    intermediate = {first - fft.F_LO: fundamental, second - fft.F_LO: fundamental,
                    abs(2 * first - second - fft.F_LO): third,
                    abs(2 * second - first - fft.F_LO): third / 2,
                    abs(second - first): A2 * RFIN ** 2,
                    fft.F1: RF_LEAK, fft.F2: RF_LEAK, fft.F_LO: 20e-3, 2 * fft.F_LO: 5e-3}
    source = wave(time, {fft.F1: EMF, fft.F2: EMF})
    rfin = wave(time, {fft.F1: RFIN, fft.F2: RFIN, fft.F_LO: LO_LEAK})
    lna = wave(time, {fft.F1: LNA_GAIN * RFIN, fft.F2: LNA_GAIN * RFIN, fft.F_LO: 2e-3})
    lo = VDD / 4 + wave(time, pulse_harmonics())
    if_output = wave(time, intermediate) if output else np.zeros_like(time)
    return [time, source, rfin, lna, if_output, lo]


def tran_record(folder, **options):
    return write(folder / "tran.txt", tran_columns(grid(), **options))


def tran_text(**options):
    return "".join(row(values) for values in np.column_stack(tran_columns(grid(5e-12), **options)))


def lines_to_figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def run(*arguments, signoff_dir=None):
    return run_module("lizard.measure.fft", *arguments, signoff_dir=signoff_dir)


def assert_refused(result, text):
    assert result.returncode == 1, result.stdout
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines()), result.stdout
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    assert text in message, message


# Polynomial products against their closed forms

def test_two_tone_polynomial_closed_forms():
    print("y = a1 x + a2 x^2 + a3 x^3 with two 1.8 mV tones at 1.0 and 1.1 GHz, products by DFT")
    time = grid(10e-12, 0.0, 20e-9)
    low, high = 1.0e9, 1.1e9
    x = wave(time, {low: RFIN, high: RFIN})
    y = A1 * x + A2 * x ** 2 + A3 * x ** 3

    # Compare every product with its closed form
    fundamental = A1 * RFIN + 9 / 4 * A3 * RFIN ** 3
    third = 3 / 4 * abs(A3) * RFIN ** 3
    second = A2 * RFIN ** 2
    expected = {low: fundamental, high: fundamental, 2 * low - high: third, 2 * high - low: third,
                high - low: second}
    for frequency, amplitude in expected.items():
        found = fft.tone(time, y, frequency)
        print(f"  {frequency / 1e9:g} GHz: {found:.9g} V against {amplitude:.9g} V")
        assert found == pytest.approx(amplitude, rel=1e-6)

    # Compare the intercepts with A_IP3 = sqrt(4/3 |a1/a3|) and A_IP2 = |a1/a2| at RFIN
    pin = fft.available_dbm(2 * RFIN)
    iip3 = fft.intercept_dbm(pin, fft.tone(time, y, low), fft.tone(time, y, 2 * low - high), 3)
    iip2 = fft.intercept_dbm(pin, fft.tone(time, y, low), fft.tone(time, y, high - low), 2)
    print(f"  IIP3 {iip3:.4f} dBm, IIP2 {iip2:.4f} dBm")
    assert iip3 == pytest.approx(fft.available_dbm(2 * math.sqrt(4 / 3 * abs(A1 / A3))), abs=0.01)
    assert iip2 == pytest.approx(fft.available_dbm(2 * abs(A1 / A2)), abs=0.01)


def test_available_power():
    print("available power of a 50 ohm source: sqrt(0.4) V EMF is 0 dBm, 1 V is 3.98 dBm")
    assert fft.available_dbm(math.sqrt(0.4)) == pytest.approx(0.0, abs=1e-12)
    assert fft.available_dbm(1.0) == pytest.approx(10 * math.log10(2.5), abs=1e-12)
    assert fft.available_dbm(1.0, 25.0) == pytest.approx(10 * math.log10(5), abs=1e-12)


# Tran figures against hand values

@pytest.mark.parametrize("tones, larger", [((fft.F1, fft.F2), "0.45 GHz"), ((fft.F2, fft.F1), "0.6 GHz")])
def test_tran_figures(tmp_path, tones, larger):
    print(f"two-tone record with the IM3 product at {larger} twice the other: every figure to 0.01 dB")
    found = lines_to_figures(fft.tran(str(tran_record(tmp_path, tones=tones))))
    print(found)

    # Refer the intercepts to the available power of the port
    expected = {"pin_dbm": fft.available_dbm(EMF),
                "cg_db": 20 * math.log10(A1),
                "lna_gain_db": 20 * math.log10(LNA_GAIN),
                "iip3_dbm": fft.available_dbm(EMF / RFIN * math.sqrt(4 / 3 * abs(A1 / A3))),
                "iip2_dbm": fft.available_dbm(EMF / RFIN * abs(A1 / A2)),
                "lo_rf_db": 20 * math.log10(LO_LEAK / LO_FUNDAMENTAL),
                "rf_if_db": 20 * math.log10(RF_LEAK / RFIN)}
    assert set(found) == TRAN_NAMES
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.01), name


def test_silent_if_output(tmp_path):
    print("IF column all zero: cg_db finite and at the 1 nV floor")
    found = printed(run("tran", tran_record(tmp_path, output=False).parent))
    print(found)
    # Allow for the six digits printed
    floor_db = 20 * math.log10(fft.FLOOR_V / RFIN) + 1e-3
    assert math.isfinite(float(found["cg_db"]))
    assert float(found["cg_db"]) <= floor_db
    assert float(found["rf_if_db"]) <= floor_db
    assert float(found["iip3_dbm"]) == float(found["pin_dbm"])


# Records that cannot be measured

def set_field(text, index, column, value):
    """The text with one field of one row replaced."""
    lines = text.splitlines(keepends=True)
    fields = lines[index].split()
    fields[column] = value
    lines[index] = " " + "  ".join(fields) + " \n"
    return "".join(lines)


def short(text):
    return "".join(text.splitlines(keepends=True)[:-1])


def dropped(text, column):
    lines = []
    for line in text.splitlines():
        fields = line.split()
        del fields[column]
        lines.append(" " + "  ".join(fields) + " \n")
    return "".join(lines)


def uneven(text):
    lines = text.splitlines(keepends=True)
    time = float(lines[100].split()[0]) + 0.05e-12
    return set_field(text, 100, 0, f"{time:.8e}")


@pytest.mark.parametrize("label, text, message", [
    ("one sample short of whole periods", short(tran_text()), "periods of 0.05 GHz, not a whole number"),
    ("a garbled number", set_field(tran_text(), 7, 4, "1.3x-03"), "is not a number"),
    ("five columns", dropped(tran_text(), 5), "5 fields, expected 6"),
    ("a time point off by 5% of the step", uneven(tran_text()), "time step is not uniform, rows 100 to 101"),
    ("a single row", tran_text().splitlines(keepends=True)[0], "fewer than 2 samples"),
    ("an empty file", "", "empty file"),
])
def test_refuses_bad_tran_record(tmp_path, label, text, message):
    print(f"tran record with {label}: exit 1 and no figure")
    (tmp_path / "tran.txt").write_text(text)
    assert_refused(run("tran", tmp_path), message)
    with pytest.raises(fft.FftError, match=message):
        fft.tran(str(tmp_path / "tran.txt"))


def test_refuses_missing_file(tmp_path):
    print("run folder without tran.txt")
    assert_refused(run("tran", tmp_path), "no such file")


def test_limits_just_past_each_side():
    print("time step spread and whole periods each 0.5e-6 inside and 2e-6 outside their limit")
    time = grid(10e-12)
    step = 10e-12
    for spread, fits in ((0.5e-6, True), (2e-6, False)):
        nudged = time.copy()
        nudged[50] += spread * step
        if fits:
            assert fft.time_step(nudged) == pytest.approx(step, rel=1e-9)
        else:
            with pytest.raises(fft.FftError, match="not uniform"):
                fft.time_step(nudged)

    # Offset each frequency from a whole number of periods by a fraction of one
    span = time[-1] - time[0]
    for cycles, fits in ((90 + 0.5e-6, True), (90 + 2e-6, False)):
        frequencies = [fft.IF1, cycles / span]
        if fits:
            assert fft.coherent(time, frequencies) == pytest.approx(span, rel=1e-12)
        else:
            with pytest.raises(fft.FftError, match=r"90\.000002 periods of 4\.5 GHz"):
                fft.coherent(time, frequencies)


def test_coherent_names_the_first_failure():
    print("coherence check over several frequencies and on degenerate records")
    time = grid(10e-12)
    with pytest.raises(fft.FftError, match="of 0.125 GHz"):
        fft.coherent(time, [0.5e9, 0.125e9, 0.175e9])
    with pytest.raises(fft.FftError, match="fewer than 2 samples"):
        fft.coherent(time[:1], [0.5e9])
    with pytest.raises(fft.FftError, match="spans no time"):
        fft.coherent(np.full(4, 1e-9), [0.5e9])
    with pytest.raises(fft.FftError, match="half the sample rate"):
        fft.coherent(time, [50e9])


# Compression sweep

# For y = a1 x + a3 x^3 and a single tone of amplitude A, the fundamental is
# a1 A + 3/4 a3 A^3, so the gain falls by 1 dB where 1 - 3/4 |a3/a1| A^2 = 10^(-1/20),
# A^2 = 4/3 (1 - 10^(-1/20)) |a1/a3| = 0.145 |a1/a3|.
A_1DB = math.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)) * abs(A1 / A3))
P_1DB = fft.available_dbm(A_1DB / MATCH)

# Offsets from P-1dB, dB. Near P-1dB the gain falls 0.24 dB per dB and bends by
# 0.063 dB per dB^2, so a 0.5 dB interval misplaces the crossing by at most
# 0.008 dB. The smallest input sits 30 dB down, where the gain is already 0.001 dB
# low, which moves the 1 dB point by 0.004 dB more.
OFFSETS = (-30, -6, -3, -1, -0.25, 0.25, 1, 3)


def compress_columns(time, emf, cubic=A3):
    """Single-tone record, the IF output from an ideal multiplier after the polynomial."""
    rfin = wave(time, {fft.F1: MATCH * emf})
    source = wave(time, {fft.F1: emf})
    lna = LNA_GAIN * rfin
    lo = VDD / 4 + wave(time, pulse_harmonics())
    if_output = 2 * np.cos(2 * math.pi * fft.F_LO * time + 0.3) * (A1 * rfin + cubic * rfin ** 3)
    return [time, source, rfin, lna, if_output, lo]


def compress_sweep(folder, offsets=OFFSETS, cubic=A3):
    time = grid(5e-12)
    for number, offset in enumerate(offsets):
        emf = A_1DB / MATCH * 10 ** (offset / 20)
        write(folder / f"compress_{number:02d}.txt", compress_columns(time, emf, cubic))
    return folder


def test_compression_point(tmp_path):
    print(f"cubic compressor swept over {len(OFFSETS)} inputs: P-1dB at {P_1DB:.4f} dBm within 0.015 dB")
    found = lines_to_figures(fft.compress(str(compress_sweep(tmp_path))))
    print(found)
    assert found["p1db_dbm"] == pytest.approx(P_1DB, abs=0.015)
    assert found["gain_small_db"] == pytest.approx(20 * math.log10(A1), abs=0.01)


def test_compression_interpolation():
    print("compression_point interpolates the 1 dB crossing in dB")
    assert fft.compression_point([-30, -10, -5, 0], [20, 19.8, 19.5, 18.5]) == pytest.approx(-2.5)
    assert fft.compression_point([-30, -10, -5], [20, 20.2, 19]) == pytest.approx(-5.0)


@pytest.mark.parametrize("label, offsets, cubic, message", [
    ("inputs falling", OFFSETS[::-1], A3, "does not rise above the previous"),
    ("two inputs", OFFSETS[:2], A3, "2 compress_NN.txt files, need at least 3"),
    ("no compression", OFFSETS, 0.0, "no compression within the sweep"),
])
def test_refuses_bad_sweep(tmp_path, label, offsets, cubic, message):
    print(f"compress sweep with {label}: exit 1 and no figure")
    compress_sweep(tmp_path, offsets, cubic)
    assert_refused(run("compress", tmp_path), message)
    with pytest.raises(fft.FftError, match=message):
        fft.compress(str(tmp_path))


def test_refuses_gap_in_sweep(tmp_path):
    print("compress sweep with compress_02.txt missing")
    compress_sweep(tmp_path, OFFSETS[:4])
    (tmp_path / "compress_02.txt").unlink()
    assert_refused(run("compress", tmp_path), "not numbered 00 to 02 once each")


def test_refuses_incoherent_sweep_point(tmp_path):
    print("compress sweep whose second record is one sample short")
    compress_sweep(tmp_path, OFFSETS[:4])
    path = tmp_path / "compress_01.txt"
    path.write_text(short(path.read_text()))
    assert_refused(run("compress", tmp_path), "compress_01.txt: a record of")


# Command line

def test_folder_from_signoff_dir(tmp_path):
    print("tran and compress run folder taken from SIGNOFF_DIR")
    tran_record(tmp_path)
    compress_sweep(tmp_path)
    found = printed(run("tran", signoff_dir=tmp_path))
    assert set(found) == TRAN_NAMES
    assert {name: float(value) for name, value in found.items()} == \
        pytest.approx(lines_to_figures(fft.tran(str(tmp_path / "tran.txt"))), abs=1e-4)
    found = printed(run("compress", signoff_dir=tmp_path))
    assert set(found) == {"p1db_dbm", "gain_small_db"}
    assert float(found["p1db_dbm"]) == pytest.approx(P_1DB, abs=0.015)


def test_argument_overrides_signoff_dir(tmp_path):
    print("run folder argument taking precedence over SIGNOFF_DIR")
    good = tmp_path / "good"
    bad = tmp_path / "bad"
    good.mkdir()
    bad.mkdir()
    tran_record(good)
    (bad / "tran.txt").write_text("")
    found = printed(run("tran", good, signoff_dir=bad))
    assert float(found["cg_db"]) == pytest.approx(20 * math.log10(A1), abs=0.01)


@pytest.mark.parametrize("arguments, text", [(("tran",), "no run folder"), (("compress",), "no run folder"),
                                             (("band", "."), "usage"), ((), "usage"),
                                             (("tran", ".", "."), "usage")])
def test_refuses_bad_command_line(arguments, text):
    print(f"command line {arguments}")
    assert_refused(run(*arguments), text)
