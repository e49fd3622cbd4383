# Receiver with the mixer switching: conversion gain check and the ac bound

import os
import re
import subprocess
import sys

import pytest

from lizard.measure import fft
from lizard.sizing import termination
from lizard.spice import header, prepare, simulate, without_cells
from tests.conftest import ROOT, load_study

NETLIST = os.path.join(ROOT, "build", "netlists", "rx_frontend.spice")
TRAN = os.path.join(ROOT, "build", "benches", "tran.spice")
TYPICAL = ("tt", "typ", 27, 1.2)

bound = load_study("ac_bound")


def text(path):
    assert os.path.isfile(path), f"{path} is missing: run make netlists"
    with open(path) as handle:
        return handle.read()


def ideal_switches(netlist, r_on):
    """The netlist with the eight mixer switches replaced by ideal switches of the same on-resistance."""
    block = re.search(r"^\.subckt passive_mixer .*?^\.ends", netlist, re.M | re.S).group(0)
    changed, count = re.subn(r"^X(S[IQ]\d) (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos .*$", r"S\1 \2 \4 \3 VSS ideal",
                             block, flags=re.M)
    assert count == 8, "passive_mixer does not hold eight NMOS switches"
    changed = changed.replace(".ends", f".model ideal sw vt=0.6 vh=0 ron={r_on:g} roff=1e12\n.ends")
    return netlist.replace(block, changed)


def tran_figures(folder, netlist):
    prepare(str(folder), netlist)
    simulate(str(folder), "tran.sp", "\n".join([header("tran", *TYPICAL), ".include rx_frontend.spice",
                                                without_cells(text(TRAN))]))
    return {name: float(value) for name, value in (line.split(" = ") for line in fft.tran(str(folder / "tran.txt")))}


def test_conversion_against_ideal_switches(tmp_path):
    print("the mixer's conversion, cg_db - lna_gain_db, with NMOS switches and with ideal switches at tt")
    netlist = text(NETLIST)
    drawn = tran_figures(tmp_path / "drawn", netlist)
    r_on = termination.measure(netlist, str(tmp_path / "values"))["r_on"]
    print(f"the drawn switch's on-resistance at tt, 27 C: {r_on:.1f} ohm")
    ideal = tran_figures(tmp_path / "ideal", ideal_switches(netlist, r_on))
    drawn_mixer = drawn["cg_db"] - drawn["lna_gain_db"]
    ideal_mixer = ideal["cg_db"] - ideal["lna_gain_db"]
    print(f"drawn {drawn['cg_db']:.3f} - {drawn['lna_gain_db']:.3f} = {drawn_mixer:.3f} dB, "
          f"ideal {ideal['cg_db']:.3f} - {ideal['lna_gain_db']:.3f} = {ideal_mixer:.3f} dB")

    # A factor of 2 is 6 dB, and a wrong bin reads tens of dB off
    assert abs(drawn_mixer - ideal_mixer) < 0.5
    assert drawn["cg_db"] > 10


@pytest.mark.xfail(strict=True, reason="known miss: the termination is calibrated on the splice of the drawn LNA and "
                   "mixer, and on the schematic ac reads 0.71 dB under the switching gain at 3.1 GHz, outside the "
                   "0.5 dB window")
def test_ac_is_a_tight_lower_bound(tmp_path):
    print("ac's gain at the worst gain point against the switching receiver at 3.1, 4.5 and 5 GHz, schematic")
    assert bound.main(["--out", str(tmp_path), "--jobs", "2"]) == 0


def test_ac_is_a_tight_lower_bound_on_the_splice(tmp_path):
    print("the same on the extracted LNA and mixer joined with the bias schematic, which the termination stands for")
    result = subprocess.run(["signoff", "extract", "signoff/rx_frontend.toml", "balun_lna", "passive_mixer"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spliced = str(tmp_path / "splice")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "studies", "splice.py"), "--netlists-only",
                             "--out", spliced], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = os.path.join(spliced, "both.spice")
    assert bound.main(["--netlist", netlist, "--out", str(tmp_path / "bound"), "--jobs", "2"]) == 0


def test_single_tone_needs_the_bench_lines():
    print("the comparison refuses a tran bench without its parameter line or second tone")
    deck = without_cells(text(TRAN))
    assert ".param rf1=3.1e+09 rf2=4.55e9 tone=0.005" in bound.single_tone(deck, 3.1e9)
    with pytest.raises(bound.BoundRunError, match="no single line"):
        bound.single_tone(deck.replace("tone=20m", "tone=10m"), 3.1e9)
    with pytest.raises(bound.BoundRunError, match="no single line"):
        bound.single_tone(deck.replace(bound.SECOND_TONE, ""), 3.1e9)
