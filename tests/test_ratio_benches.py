# Mirror and rppd benches against stand-ins with known values

import os
import subprocess

import pytest

from tests.conftest import ROOT
from tests.test_benches import figures

# locked maxima of mirror_ratio and rppd_ratio, %
MIRROR_MAX = 1.0
RPPD_MAX = 0.5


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
