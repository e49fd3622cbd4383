# Pair command line and its bad inputs

import os
import subprocess
import sys

import pytest

from tests.conftest import ROOT

GOOD = ["--dev", "sg13_lv_nmos", "--w", "2", "--l", "0.13", "--nf", "8", "--pattern", "ABBA",
        "--dummies", "2", "--name", "pair_nmos_abba"]


def run(arguments, out):
    command = [sys.executable, "-m", "lizard.prims", "pair"] + arguments + ["--out", str(out)]
    env = dict(os.environ, PYTHONPATH=ROOT)
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env)


def with_option(option, value):
    arguments = list(GOOD)
    arguments[arguments.index(option) + 1] = value
    return arguments


def test_writes_both_files(tmp_path):
    print("drawing the pair from its command line")
    result = run(GOOD, tmp_path)
    assert result.returncode == 0, result.stderr
    for suffix in (".gds", ".spice"):
        path = tmp_path / f"pair_nmos_abba{suffix}"
        assert path.stat().st_size > 0
        assert f"wrote {path}" in result.stdout


BAD = [
    ("unknown device", with_option("--dev", "sg13_lv_nfet"), "dev:"),
    ("kit not on this machine", GOOD + ["--kit", "nokit"], "kit: 'nokit' is not on this machine"),
    ("nf the pattern cannot divide", with_option("--nf", "3"), "nf:"),
    ("nf of units the pattern cannot divide", with_option("--nf", "6"), "cannot be divided evenly"),
    ("letters other than A and B", with_option("--pattern", "ABCA"), "only the letters A and B"),
    ("unequal counts", with_option("--pattern", "ABB"), "as many A as B"),
    ("unequal two-row pattern", with_option("--pattern", "ABBA/BA"), "equally long"),
    ("length under the minimum", with_option("--l", "0.12"), "l: 0.12 um is under the minimum length 0.13 um"),
    ("width under the minimum", with_option("--w", "0.25"), "w: 0.25 um is under the minimum finger width"),
    ("width off the grid", with_option("--w", "2.001"), "w: 2.001 um is not on the 5 nm grid"),
    ("negative dummies", with_option("--dummies", "-1"), "dummies: -1"),
    ("bad cell name", with_option("--name", "pair-1"), "name:"),
]


@pytest.mark.parametrize("case, arguments, message", BAD, ids=[case for case, _, _ in BAD])
def test_bad_input_writes_nothing(tmp_path, case, arguments, message):
    print(f"bad input: {case}")
    result = run(arguments, tmp_path)
    assert result.returncode == 2
    assert message in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_bad_input_overwrites_nothing(tmp_path):
    print("a bad input leaves an earlier pair untouched")
    assert run(GOOD, tmp_path).returncode == 0
    before = {path.name: path.read_bytes() for path in tmp_path.iterdir()}
    result = run(with_option("--nf", "3"), tmp_path)
    assert result.returncode == 2
    assert {path.name: path.read_bytes() for path in tmp_path.iterdir()} == before


def test_folder_that_cannot_be_written(tmp_path):
    print("output folder under a plain file")
    blocker = tmp_path / "plain"
    blocker.write_text("not a folder\n")
    result = run(GOOD, blocker / "gds")
    assert result.returncode == 2
    assert "out:" in result.stderr and "cannot be written" in result.stderr
    result = run(GOOD, blocker)
    assert result.returncode == 2
    assert "is not a folder" in result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["plain"]


def test_argument_of_wrong_type(tmp_path):
    print("non-integer finger count")
    result = run(with_option("--nf", "8.5"), tmp_path)
    assert result.returncode == 2
    assert "--nf" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_prints_centroid_distance(tmp_path):
    print("the pair command line prints the centroid distance of what it drew")
    result = run(GOOD, tmp_path)
    assert "centroids of GA and GB: 0.0 nm apart" in result.stdout
    assert "warning" not in result.stderr


@pytest.mark.parametrize("pattern, nf, apart", [("AB", 8, 1020.0), ("ABAB", 8, 1020.0), ("ABBAAB", 12, 340.0)])
def test_warns_on_pattern_not_common_centroid(tmp_path, pattern, nf, apart):
    print(f"pattern {pattern} is drawn with a warning")
    arguments = with_option("--pattern", pattern)
    arguments[arguments.index("--nf") + 1] = str(nf)
    result = run(arguments, tmp_path)
    assert result.returncode == 0, result.stderr
    assert f"centroids of GA and GB: {apart:.1f} nm apart" in result.stdout
    assert f"warning: pattern '{pattern}' is not common-centroid" in result.stderr
