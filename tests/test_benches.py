# Matching benches against a stand-in with known values

import os
import re
import subprocess

import pytest

from tests.conftest import ROOT

# 0.6 V over 6k and 4k; 10 fF and 12 fF
EXPECTED = {
    "drain_current_a_ua": 100.0,
    "drain_current_b_ua": 150.0,
    "current_match_pct": 40.0,
    "drain_cap_a_ff": 10.0,
    "drain_cap_b_ff": 12.0,
    "drain_cap_match_pct": 100 * 2 / 11,
}


def figures(text):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        found[name] = float(value)
    return found


@pytest.mark.parametrize("deck", ["pair.sp", "pair_pmos.sp"])
def test_bench_against_hand_values(tmp_path, deck):
    print(f"{deck} on a stand-in with known currents and capacitances")
    lines = open(os.path.join(ROOT, "benches", deck)).read().splitlines()
    body = "\n".join([lines[0], ".param vdd=1.2", f".include {ROOT}/tests/cases/pair_standin.spice"] + lines[1:])
    path = tmp_path / deck
    path.write_text(body + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    for name, value in EXPECTED.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name
