# Mirror and rppd benches against stand-ins with known values

import itertools
import os
import subprocess

import pytest

from tests.conftest import ROOT
from tests.test_benches import figures

# locked maxima of mirror_ratio and rppd_ratio, %
MIRROR_MAX = 1.0
RPPD_MAX = 0.5
QUAD_CAP_MAX = 2.0
CMIM_MAX = 0.5


def run_bench(tmp_path, deck, standin, parameters):
    lines = open(os.path.join(ROOT, "benches", deck)).read().splitlines()
    header = [".param vdd=1.2"] + [f".param {name}={value}" for name, value in parameters.items()]
    body = "\n".join([lines[0]] + header + [f".include {ROOT}/tests/cases/{standin}"] + lines[1:])
    path = tmp_path / deck
    path.write_text(body + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


@pytest.mark.parametrize("factor, error, passes", [
    (0.994, -0.6, True), (1.006, 0.6, True), (0.989, -1.1, False), (1.011, 1.1, False)])
def test_mirror_ratio(tmp_path, factor, error, passes):
    print(f"mirror stand-in with its output at {factor} times four times the reference")
    found = run_bench(tmp_path, "mirror.sp", "mirror_standin.spice", {"fac": factor})
    assert found["ref_current_ua"] == pytest.approx(24.0)
    assert found["ref_vsd"] == pytest.approx(0.24, rel=1e-6)
    assert found["out_current_ua"] == pytest.approx(4 * 24.0 * factor, rel=1e-6)
    assert found["ratio_error_signed_pct"] == pytest.approx(error, abs=1e-6)
    assert found["ratio_error_pct"] == pytest.approx(abs(error), abs=1e-6)
    assert (found["ratio_error_pct"] <= MIRROR_MAX) is passes


def test_mirror_output_lower(tmp_path):
    print("mirror stand-in with the output 0.3 V lower: 0.54 V over the output resistor")
    found = run_bench(tmp_path, "mirror.sp", "mirror_standin.spice", {"fac": 1.0})
    assert found["out_current_low_ua"] == pytest.approx(4 * 54.0, rel=1e-6)
    assert found["ratio_error_low_signed_pct"] == pytest.approx(125.0, rel=1e-6)


@pytest.mark.parametrize("ra, rb, signed", [(1006, 1000, 0.6), (1000, 1006, -100 * 6 / 1006)])
def test_rppd_ratio(tmp_path, ra, rb, signed):
    print(f"rppd stand-in with halves of {ra} and {rb} Ohm")
    found = run_bench(tmp_path, "rppd.sp", "rppd_standin.spice", {"ra": ra, "rb": rb})
    assert found["res_a_ohm"] == pytest.approx(ra, rel=1e-6)
    assert found["res_b_ohm"] == pytest.approx(rb, rel=1e-6)
    assert found["ratio_error_signed_pct"] == pytest.approx(signed, abs=1e-6)
    assert found["ratio_error_pct"] == pytest.approx(abs(signed), abs=1e-6)
    assert round(found["ratio_error_pct"], 1) == 0.6
    assert found["ratio_error_pct"] > RPPD_MAX


RONS = [100, 100.4, 100, 99.8]


@pytest.mark.parametrize("rons", sorted(set(itertools.permutations(RONS))), ids=str)
def test_quad_ron_spread(tmp_path, rons):
    rons = list(rons)
    print(f"quad stand-in with on-resistances {rons} Ohm")
    parameters = {f"r{index + 1}": value for index, value in enumerate(rons)}
    found = run_bench(tmp_path, "quad.sp", "quad_standin.spice", dict(parameters, clop="10f", clon="10f"))
    for index, value in enumerate(rons):
        assert found[f"ron_{index + 1}_ohm"] == pytest.approx(value, rel=1e-6)
    assert found["ron_match_pct"] == pytest.approx(100 * 0.6 / 100.05, rel=1e-6)
    assert round(found["ron_match_pct"], 1) == 0.6


# 2.0 % apart by the row's measure, the difference over the mean, and just past its 2 % limit
@pytest.mark.parametrize("clop, clon", [(10.203, 10.0), (10.0, 10.203)])
def test_quad_lo_cap(tmp_path, clop, clon):
    print(f"quad stand-in with LO capacitances {clop} and {clon} fF")
    resistors = {f"r{index + 1}": 100 for index in range(4)}
    found = run_bench(tmp_path, "quad.sp", "quad_standin.spice", dict(resistors, clop=f"{clop}f", clon=f"{clon}f"))
    assert found["c_lop_ff"] == pytest.approx(clop, rel=1e-6)
    assert found["c_lon_ff"] == pytest.approx(clon, rel=1e-6)
    assert found["lo_cap_match_signed_pct"] == pytest.approx(100 * (clop - clon) / 10.1015, rel=1e-4)
    assert round(found["lo_cap_match_pct"], 1) == 2.0
    assert found["lo_cap_match_pct"] > QUAD_CAP_MAX


# 0.6 % apart by the row's measure, the ratio minus one
@pytest.mark.parametrize("ca, cb, signed", [(301.8, 300.0, 0.6), (300.0, 301.8, -100 * 1.8 / 301.8)])
def test_cmim_ratio(tmp_path, ca, cb, signed):
    print(f"MIM stand-in with halves of {ca} and {cb} fF and plate parasitics to the shield")
    found = run_bench(tmp_path, "cmim.sp", "cmim_standin.spice", {"ca": f"{ca}f", "cb": f"{cb}f"})
    assert found["c_a_ff"] == pytest.approx(ca, rel=1e-4)
    assert found["c_b_ff"] == pytest.approx(cb, rel=1e-4)
    assert found["ratio_error_signed_pct"] == pytest.approx(signed, rel=1e-3)
    assert round(found["ratio_error_pct"], 1) == 0.6
    assert found["ratio_error_pct"] > CMIM_MAX


# 1.0 % apart by the row's measure, the difference over the mean; 2 fF couple the two nets
@pytest.mark.parametrize("ca, cb", [(18.1, 17.9), (17.9, 18.1)])
def test_route_cap(tmp_path, ca, cb):
    print(f"route stand-in with {ca} and {cb} fF to the shield and 2 fF between the nets")
    found = run_bench(tmp_path, "route.sp", "route_standin.spice", {"ca": f"{ca}f", "cb": f"{cb}f"})
    assert found["c_a_ff"] == pytest.approx(ca + 2, rel=1e-3)
    assert found["c_b_ff"] == pytest.approx(cb + 2, rel=1e-3)
    assert found["cap_match_signed_pct"] == pytest.approx(100 * (ca - cb) / 20, rel=1e-3)
    assert found["cap_match_pct"] == pytest.approx(1.0, rel=1e-3)
