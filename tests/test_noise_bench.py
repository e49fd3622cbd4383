# Noise bench and band post against a hand-calculated attenuator noise figure (DR4)

import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from lizard.spice import header, prepare, simulate
from tests.conftest import ROOT

BENCH = os.path.join(ROOT, "build", "benches", "noise.spice")
LOAD = os.path.join(ROOT, "build", "netlists", "mixer_load.spice")
PATCH = os.path.join(ROOT, "tests", "faults", "noise_port_hot.patch")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
T0 = 290.0
RS = 50.0
R1 = 20.0                 # series, RFIN to LNAP
R2 = 500.0                # shunt, LNAP to VSS
MATCH_DB = 0.02

STANDIN = f"""\
* rx_frontend stand-in: series R1 from RFIN to LNAP, shunt R2 to VSS, LNAN held at VSS
.subckt rx_frontend RFIN LOIP LOQP LOIN LOQN IFIP IFIN IFQP IFQN LNAP LNAN PD VDD VSS
R1 RFIN LNAP {R1:g}
R2 LNAP VSS {R2:g}
VLNAN LNAN VSS 0
""" + "".join(f"RDC{port} {port} VSS 1G noisy=0\n" for port in
              ("LOIP", "LOQP", "LOIN", "LOQN", "IFIP", "IFIN", "IFQP", "IFQN", "PD", "VDD")) + ".ends\n"


def hand_factor(temperature_c, hot_port=False):
    """Noise factor of the attenuator, its resistors at the simulation temperature, the port at 290 K.

    Open-circuit voltage at LNAP, with H = R2 / (Rs + R1 + R2):
      source e_s (4 k T0 Rs) and R1 noise (4 k T R1), in series with the source, reach LNAP through H;
      R2 noise (4 k T R2), in series with R2, reaches LNAP through (Rs + R1) / (Rs + R1 + R2).
    A noiseless load at LNAP (DC block and mixer_load) scales every term alike, so it drops out.
    Referred to the source voltage by dividing by H^2:
      e_in^2 = 4 k T0 Rs + 4 k T R1 + 4 k T R2 (Rs + R1)^2 / R2^2
      F = e_in^2 / (4 k T0 Rs) = 1 + (T / T0) [R1 / Rs + (Rs + R1)^2 / (R2 Rs)]
    A port resistor left noisy in the deck adds its 4 k T Rs as well, T / T0 on top of the post's 1.
    """
    ratio = (273.15 + temperature_c) / T0
    return 1 + (ratio if hot_port else 0) + ratio * (R1 / RS + (RS + R1) ** 2 / (R2 * RS))


def db(factor):
    return 10 * math.log10(factor)


def bench_deck():
    """The noise bench with every subcircuit of the front end replaced by the attenuator."""
    assert os.path.isfile(BENCH), f"{BENCH} is missing: run make netlists"
    with open(BENCH) as handle:
        text = handle.read()
    block = re.compile(r"^\.subckt (\S+) .*?^\.ends\n", re.M | re.S | re.I)
    assert "rx_frontend" in block.findall(text), "no rx_frontend subcircuit in the bench"
    text = block.sub("", text).replace("\n.end\n", "\n" + STANDIN + ".end\n")
    # The bench's own port, DC block, IF loads and terminations stay
    for line in ("Rsrc SRC PIN 50 noisy=0", "Cblk PIN RFIN 10n", "Clip IFIP GND 50f", "Cdp LNAP TP 10n",
                 "XTP TP mixer_load", "Cdn LNAN TN 10n", "XTN TN mixer_load", "noise v(lnap, lnan) vsrc"):
        assert line in text, f"{line!r} is not in the bench"
    return text


def hot_port(text, folder):
    """The deck with the planted bug of tests/faults/noise_port_hot.patch."""
    path = os.path.join(folder, "noise.spice")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["patch", "--quiet", "--no-backup-if-mismatch", path, PATCH],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stdout + result.stderr
    with open(path) as handle:
        patched = handle.read()
    assert "Rsrc SRC PIN 50 m=1" in patched
    return patched


def nf_max_db(folder, deck, temperature_c):
    """Run the deck at tt, typical passives, 1.2 V and read nf_max_db from the band post."""
    prepare(str(folder), STANDIN)
    shutil.copy(LOAD, os.path.join(folder, "mixer_load.spice"))
    point = ("tt", "typ", temperature_c, 1.2)
    simulate(str(folder), "noise.sp", header("noise bench, attenuator stand-in", *point)
             + "\n.include mixer_load.spice\n" + deck)
    env = dict(os.environ, PYTHONPATH=ROOT)
    env.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "-m", "lizard.measure.band", "noise", str(folder)],
                            capture_output=True, text=True, cwd=ROOT, env=env, timeout=60)
    assert result.returncode == 0, result.stderr
    found = dict(FIGURE.findall(result.stdout))
    print(result.stdout.strip())
    # A resistive attenuator is flat over the band
    assert abs(float(found["nf_max_db"]) - float(found["nf_min_db"])) < 0.005
    return float(found["nf_max_db"])


@pytest.fixture(scope="module")
def deck():
    assert os.path.isfile(LOAD), f"{LOAD} is missing: run make netlists"
    return bench_deck()


def test_port_temperature_matters_for_these_values():
    print(f"R1 {R1:g}, R2 {R2:g} at 85 C: NF with the port at 290 K against the port at 358.15 K")
    # The right NF, the NF of a port left at 85 C with nothing added, and the NF the planted bug gives
    right = db(hand_factor(85))
    hot_only = db(hand_factor(85, hot_port=True) - 1)
    both = db(hand_factor(85, hot_port=True))
    print(f"{right:.4f} dB, {hot_only:.4f} dB, {both:.4f} dB")
    assert hot_only - right > 0.3 and both - right > 0.3


@pytest.mark.parametrize("temperature_c", [85, 27])
def test_attenuator_noise_figure(tmp_path, deck, temperature_c):
    expected = db(hand_factor(temperature_c))
    print(f"attenuator R1 {R1:g}, R2 {R2:g} at {temperature_c} C, port at 290 K: hand NF {expected:.4f} dB")
    value = nf_max_db(tmp_path, deck, temperature_c)
    assert abs(value - expected) <= MATCH_DB


def test_hot_port_misses_the_hand_value(tmp_path, deck):
    expected = db(hand_factor(85))
    print(f"planted bug {os.path.basename(PATCH)}: port noisy at 85 C, hand NF {expected:.4f} dB")
    value = nf_max_db(tmp_path, hot_port(deck, str(tmp_path)), 85)
    assert value - expected > 0.1
    # The miss is the port counted twice, once at 358.15 K and once at 290 K
    assert abs(value - db(hand_factor(85, hot_port=True))) <= MATCH_DB
