# Loop gain and OTA output range measurements

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from lizard.measure.loop import LoopError, loop_file, output_range, phase_margin, transfer_file


def two_pole(frequency, gain, first, second):
    s = 1j * np.asarray(frequency)
    return gain / ((1 + s / first) * (1 + s / second))


def hand_margin(gain, first, second):
    """Unity crossing of A/((1+jw/p1)(1+jw/p2)) from its quadratic in w^2, and the margin there."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    w2 = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    w = math.sqrt(w2)
    return w, 180 - math.degrees(math.atan(w / first) + math.atan(w / second))


@pytest.mark.parametrize("gain, first, second", [(100, 1e3, 1e6), (1000, 1e3, 1e5), (30, 1e4, 3e5)])
def test_margin_against_hand_value(gain, first, second):
    print(f"phase margin of A={gain}, poles {first:g} and {second:g} rad/s against the quadratic")
    frequency = np.logspace(0, 9, 2000)
    crossing, margin = phase_margin(frequency / (2 * math.pi), two_pole(frequency, gain, first, second))
    w, expected = hand_margin(gain, first, second)
    assert crossing == pytest.approx(w / (2 * math.pi), rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.2)


def test_low_margin_loop():
    print("a loop near 20 degrees reads near 20 degrees, not its supplement")
    frequency = np.logspace(0, 9, 4000)
    gain = two_pole(frequency, 1000, 1e3, 3e4)
    _, margin = phase_margin(frequency / (2 * math.pi), gain)
    assert margin == pytest.approx(hand_margin(1000, 1e3, 3e4)[1], abs=0.2)
    assert margin < 25


@pytest.mark.parametrize("case, gain, message", [
    ("below one at the start", lambda f: 0.5 * two_pole(f, 1, 1e3, 1e6), "not above one"),
    ("never crosses", lambda f: 1e12 * two_pole(f, 1, 1e3, 1e6), "stays above one"),
    ("positive feedback", lambda f: -two_pole(f, 100, 1e3, 1e6), "not negative feedback"),
])
def test_margin_refuses(case, gain, message):
    print(f"phase margin refuses a loop that is {case}")
    frequency = np.logspace(0, 6, 200)
    with pytest.raises(LoopError, match=message):
        phase_margin(frequency, gain(frequency))


def test_margin_refuses_falling_frequency():
    print("phase margin refuses frequencies that do not rise")
    frequency = np.logspace(6, 0, 50)
    with pytest.raises(LoopError, match="do not rise"):
        phase_margin(frequency, two_pole(frequency, 100, 1e3, 1e6))


def tanh_transfer(vin, sense=1):
    return 0.6 + sense * 0.5 * np.tanh(40 * vin)


@pytest.mark.parametrize("sense", [1, -1])
def test_output_range_against_hand_value(sense):
    print(f"output range of a tanh transfer of sense {sense} against its half-gain points")
    vin = np.linspace(-0.1, 0.1, 20001)
    floor, ceiling, peak = output_range(vin, tanh_transfer(vin, sense))
    # half gain where cosh(40 vin)^2 = 2, so tanh = 1/sqrt(2)
    assert floor == pytest.approx(0.6 - 0.5 / math.sqrt(2), abs=1e-3)
    assert ceiling == pytest.approx(0.6 + 0.5 / math.sqrt(2), abs=1e-3)
    assert peak == pytest.approx(20, rel=1e-3)


def test_output_range_fraction_is_used():
    print("a stricter fraction narrows the range")
    vin = np.linspace(-0.1, 0.1, 20001)
    wide = output_range(vin, tanh_transfer(vin))
    narrow = output_range(vin, tanh_transfer(vin), fraction=0.9)
    assert narrow[0] > wide[0] and narrow[1] < wide[1]


def test_output_range_refuses_short_sweep():
    print("a sweep that ends inside the high-gain region is refused")
    vin = np.linspace(-0.01, 0.01, 2001)
    with pytest.raises(LoopError):
        output_range(vin, tanh_transfer(vin))


def test_files_missing_and_garbled(tmp_path):
    print("missing and garbled wrdata files are refused")
    with pytest.raises(LoopError, match="no such file"):
        loop_file(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e+00  2.0e+00  0.0e+00 \n 1.0e+01  x  0.0e+00 \n")
    with pytest.raises(LoopError, match="not a number"):
        loop_file(str(garbled))
    short = tmp_path / "short.txt"
    short.write_text(" 1.0e+00  2.0e+00 \n 2.0e+00  nan \n")
    with pytest.raises(LoopError, match="not finite"):
        transfer_file(str(short))
    columns = tmp_path / "columns.txt"
    columns.write_text(" 1.0e+00  2.0e+00 \n 2.0e+00  3.0e+00 \n")
    with pytest.raises(LoopError, match="expected 3"):
        loop_file(str(columns))


LOOP_DECK = """* loop break check on a two-pole amplifier in unity feedback
Vref ref 0 dc 0.5
Gamp 0 one ref fbin {gm}
Rone one 0 {r1}
Cone one 0 {c1}
Ebuf two 0 one 0 1
Rtwo two fb {r2}
Ctwo fb 0 {c2}
Lbrk fb fbin 1e6
Cbrk fbin drive 1
Vbrk drive 0 dc 0 ac 1
.control
op
ac dec 50 1 1e9
let loop = -v(fb) / v(fbin)
wrdata loop.txt loop
.endc
.end
"""


def test_break_method_against_hand_value(tmp_path):
    print("ngspice loop break on a known two-pole loop against the hand margin")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    gm, r1, c1, r2, c2 = 1e-3, 1e5, 1e-9, 1e3, 1e-12
    (tmp_path / "loop.sp").write_text(LOOP_DECK.format(gm=gm, r1=r1, c1=c1, r2=r2, c2=c2))
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    dc, crossing, margin = loop_file(str(tmp_path / "loop.txt"))
    w, expected = hand_margin(gm * r1, 1 / (r1 * c1), 1 / (r2 * c2))
    assert dc == pytest.approx(gm * r1, rel=1e-3)
    assert crossing == pytest.approx(w / (2 * math.pi), rel=5e-3)
    assert margin == pytest.approx(expected, abs=0.5)
    assert os.path.getsize(tmp_path / "loop.txt") > 0
