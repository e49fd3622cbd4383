# ac bench gain at low frequency against A_LNA from the sizing equations

import math
import os

import numpy as np

from lizard.measure import band
from lizard.sizing import lna
from lizard.spice import figures, header, prepare, simulate
from tests.conftest import ROOT, load_study

NETLIST = os.path.join(ROOT, "build", "netlists", "rx_frontend.spice")
BENCH = os.path.join(ROOT, "build", "benches", "ac.spice")
POINT = ("tt", "typ", 27, 1.2)
SWEEP = "ac lin 181 1e9 10e9"
# 100 MHz to 5 GHz in 50 MHz steps: (5e9 - 1e8) / 98 = 5e7, so 3.1, 4.5 and 5 GHz are the
# 61st, 89th and 99th points, and the first sits at the 100 MHz of studies/lna_op.py
LOW_SWEEP = "ac lin 99 1e8 5e9"
OPEN = ".subckt mixer_load p1\nR1 p1 0 1G\n.ends\n"
# 0.5 dB is 6 % in gain. A factor of 2 in either stage's gain is 6 dB at most, and taking the
# sum of the two outputs where the bench takes their difference (or the reverse) cancels most
# of the gain, tens of dB; either is far outside. It does not separate errors under 6 %.
TOLERANCE_DB = 0.5


def a_lna_db(folder):
    """20 log10 |A_LNA| from the operating point of studies/lna_op.py at tt, 27 C, 1.2 V."""
    bench = load_study("lna_op")
    with open(NETLIST) as handle:
        prepare(str(folder), handle.read())
    found = figures(simulate(str(folder), "lna_op.sp", bench.deck(POINT)), list(bench.POINT) + list(bench.SIMULATED))
    path = os.path.join(folder, "point.txt")
    with open(path, "w") as handle:
        handle.write("".join(f"{name} = {value:.9g}\n" for name, value in found.items()))
    return 20 * math.log10(abs(lna.a_lna(lna.read_point(path))))


def test_low_frequency_gain_against_a_lna(tmp_path):
    print(f"ac bench gain at 100 MHz against A_LNA, {', '.join(str(part) for part in POINT)}")
    assert os.path.isfile(NETLIST) and os.path.isfile(BENCH), "run make netlists"
    expected = a_lna_db(tmp_path / "op")

    # The ac bench with the mixer terminations open and a sweep from 100 MHz
    with open(BENCH) as handle:
        text = handle.read()
    assert text.count(SWEEP) == 1, f"no {SWEEP!r} in the bench"
    folder = tmp_path / "ac"
    with open(NETLIST) as handle:
        prepare(str(folder), handle.read())
    simulate(str(folder), "ac.sp", header("ac bench, open mixer_load", *POINT) + "\n" + OPEN
             + text.replace(SWEEP, LOW_SWEEP))

    # band.ac raises unless the sweep holds 3.1, 4.5 and 5 GHz
    rows = band.read_rows(str(folder / "ac.txt"), 4)
    print("\n".join(band.ac(str(folder / "ac.txt"))))
    assert rows[0, 0] == 1e8 and np.all(rows[:, 0] <= 5e9 * (1 + 1e-9))
    value = rows[0, 1]
    print(f"gain at {rows[0, 0] / 1e6:g} MHz {value:.3f} dB, 20 log10 |A_LNA| {expected:.3f} dB")
    assert abs(value - expected) <= TOLERANCE_DB
