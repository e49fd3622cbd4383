# Capacitance match check against the route bench on extracted routes

import os
import re
import subprocess

import pytest

from lizard.measure import capmatch
from tests.conftest import ROOT
from tests.test_benches import figures

CONFIG = "signoff/prims.toml"


def signoff(*arguments):
    result = subprocess.run(["signoff", *arguments], capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def extracted(cell):
    """Magic's netlist of a drawn cell of build/gds, from signoff extract."""
    assert os.path.isfile(os.path.join(ROOT, "build", "gds", f"{cell}.gds")), "run make gds first"
    signoff("extract", CONFIG, cell)
    path = os.path.join(ROOT, "build", "extracted", f"{cell}.spice")
    assert os.path.isfile(path)
    return path


def bench_by_hand(tmp_path, cell, netlist):
    """benches/route.sp on another cell's extracted netlist, run by ngspice alone at 1.2 V."""
    lines = open(os.path.join(ROOT, "benches", "route.sp")).read().replace("diff_route_m2", cell).splitlines()
    deck = tmp_path / "route.sp"
    deck.write_text("\n".join([lines[0], ".param vdd=1.2", f".include {netlist}"] + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def agree(netlist, found):
    """Both nets' totals from the check against the bench's figures."""
    first, second, difference = capmatch.match(capmatch.Netlist(netlist), "A1", "B1")
    print(f"  check: {first * 1e15:.4f} and {second * 1e15:.4f} fF, {difference:.4f} %")
    print(f"  bench: {found['c_a_ff']:.4f} and {found['c_b_ff']:.4f} fF, {found['cap_match_pct']:.4f} %")
    assert first * 1e15 == pytest.approx(found["c_a_ff"], rel=0.005)
    assert second * 1e15 == pytest.approx(found["c_b_ff"], rel=0.005)
    assert difference == pytest.approx(found["cap_match_pct"], abs=0.02)
    return first, second


def test_signed_off_route_against_signoff_sim():
    print("diff_route_m2 at tt: the check on signoff's extraction against signoff sim of the route bench")
    text = signoff("sim", CONFIG, "route", "--corner", "tt")
    found = {name: float(value) for name, value in re.findall(r"(\w+)=([-\d.e+]+)", text.splitlines()[0])}
    agree(extracted("diff_route_m2"), found)


def test_unequal_route_against_ngspice(tmp_path):
    print("diff_route_bend, whose nets differ by 0.2 %: the check against the route bench run by ngspice")
    netlist = extracted("diff_route_bend")
    found = bench_by_hand(tmp_path, "diff_route_bend", netlist)
    first, second = agree(netlist, found)
    assert (first < second) == (found["c_a_ff"] < found["c_b_ff"])
    assert found["cap_match_signed_pct"] < 0
