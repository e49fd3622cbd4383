# Pair command line and its bad inputs

import pytest

from tests.prims_cli import bad_input_test, drawing_test, folder_test, overwrite_test, refused, run, with_option

GOOD = ["--dev", "sg13_lv_nmos", "--w", "2", "--l", "0.13", "--nf", "8", "--pattern", "ABBA",
        "--dummies", "2", "--name", "pair_nmos_abba"]

test_writes_both_files = drawing_test("pair", GOOD, "pair_nmos_abba", ("GA", "GB"))

BAD = [
    ("unknown device", with_option(GOOD, "--dev", "sg13_lv_nfet"), "dev:"),
    ("kit not on this machine", GOOD + ["--kit", "nokit"], "kit: 'nokit' is not on this machine"),
    ("nf the pattern cannot divide", with_option(GOOD, "--nf", "3"), "nf:"),
    ("nf of units the pattern cannot divide", with_option(GOOD, "--nf", "6"), "cannot be divided evenly"),
    ("letters other than A and B", with_option(GOOD, "--pattern", "ABCA"), "only the letters A and B"),
    ("unequal counts", with_option(GOOD, "--pattern", "ABB"), "as many A as B"),
    ("unequal two-row pattern", with_option(GOOD, "--pattern", "ABBA/BA"), "equally long"),
    ("length under the minimum", with_option(GOOD, "--l", "0.12"),
     "l: 0.12 um is under the minimum length 0.13 um"),
    ("width under the minimum", with_option(GOOD, "--w", "0.25"), "w: 0.25 um is under the minimum finger width"),
    ("width off the grid", with_option(GOOD, "--w", "2.001"), "w: 2.001 um is not on the 5 nm grid"),
    ("negative dummies", with_option(GOOD, "--dummies", "-1"), "dummies: -1"),
    ("bad cell name", with_option(GOOD, "--name", "pair-1"), "name:"),
]

test_bad_input_writes_nothing = bad_input_test("pair", BAD)
test_bad_input_overwrites_nothing = overwrite_test("pair", GOOD, with_option(GOOD, "--nf", "3"))
test_folder_that_cannot_be_written = folder_test("pair", GOOD)


def test_argument_of_wrong_type(tmp_path):
    print("non-integer finger count")
    refused("pair", with_option(GOOD, "--nf", "8.5"), "--nf", tmp_path)


def test_prints_centroid_distance(tmp_path):
    print("the pair command line prints the centroid distance of what it drew")
    result = run("pair", GOOD, tmp_path)
    assert "centroids of GA and GB: 0.0 nm apart" in result.stdout
    assert "warning" not in result.stderr


@pytest.mark.parametrize("pattern, nf, apart", [("AB", 8, 1020.0), ("ABAB", 8, 1020.0), ("ABBAAB", 12, 340.0)])
def test_warns_on_pattern_not_common_centroid(tmp_path, pattern, nf, apart):
    print(f"pattern {pattern} is drawn with a warning")
    result = run("pair", with_option(GOOD, "--pattern", pattern, "--nf", str(nf)), tmp_path)
    assert result.returncode == 0, result.stderr
    assert f"centroids of GA and GB: {apart:.1f} nm apart" in result.stdout
    assert f"warning: pattern '{pattern}' is not common-centroid" in result.stderr
