# Band post-processing: gain, S11 and noise figure over 3.1-5 GHz

import math
import re

import pytest

from lizard.measure import band
from tests.conftest import printed, run_module

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
STEPS = range(30, 52)         # 3.0 to 5.1 GHz in 0.1 GHz steps, one point each side of the band
GAIN_DB = 20.0
S11_DB = -15.0
PORT_DENSITY = math.sqrt(4 * 1.380649e-23 * 290 * 50)   # the 50 ohm port at 290 K, V/sqrt(Hz)


def row(values):
    # Match wrdata, which prints every value as "% .8e " and ends the line there
    return "".join(f"{value: .8e} " for value in values) + "\n"


def ac_rows(gain=None, s11=None, drop=()):
    """Frequency, gain, frequency, S11 rows with the given values at given GHz, the rest flat."""
    gain, s11 = gain or {}, s11 or {}
    rows = []
    for step in STEPS:
        if step / 10 in drop:
            continue
        rows.append([step * 1e8, gain.get(step / 10, GAIN_DB), step * 1e8, s11.get(step / 10, S11_DB)])
    return rows


def noise_rows(density=None):
    density = density or {}
    return [[step * 1e8, density.get(step / 10, 0.5 * PORT_DENSITY)] for step in STEPS]


def write(folder, kind, rows=None, text=None):
    path = folder / f"{kind}.txt"
    path.write_text(text if text is not None else "".join(row(values) for values in rows))
    return folder


def run(*arguments, signoff_dir=None):
    return run_module("lizard.measure.band", *arguments, signoff_dir=signoff_dir)


def figures(result):
    return printed(result)


def assert_refused(result, text):
    assert result.returncode == 1, result.stdout
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines()), result.stdout
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    assert text in message, message


# Gain and S11 against planted values

@pytest.mark.parametrize("planted", ["12.99996", "12.9999", "13.0001"])
def test_gain_just_past_the_limit(tmp_path, planted):
    print(f"gain {planted} dB at 4.2 GHz, 20 dB elsewhere")
    found = figures(run("ac", write(tmp_path, "ac", ac_rows(gain={4.2: float(planted)}))))
    print(found)
    assert float(found["gain_min_db"]) == float(planted)
    assert (float(found["gain_min_db"]) >= 13) == (float(planted) >= 13)
    assert found["gain_min_ghz"] == "4.2"


@pytest.mark.parametrize("low, high, worst", [(14.0, 14.5, "3.1"), (14.5, 14.0, "5")])
def test_gain_minimum_either_edge(tmp_path, low, high, worst):
    print(f"gain {low} dB at 3.1 GHz and {high} dB at 5 GHz: worst at {worst} GHz")
    found = figures(run("ac", write(tmp_path, "ac", ac_rows(gain={3.1: low, 5.0: high}))))
    assert float(found["gain_min_db"]) == min(low, high)
    assert found["gain_min_ghz"] == worst
    assert float(found["gain_3g1_db"]) == low
    assert float(found["gain_5g_db"]) == high


@pytest.mark.parametrize("low, high, worst", [(-11.0, -10.5, "5"), (-10.5, -11.0, "3.1")])
def test_s11_maximum_either_edge(tmp_path, low, high, worst):
    print(f"S11 {low} dB at 3.1 GHz and {high} dB at 5 GHz: worst at {worst} GHz")
    found = figures(run("ac", write(tmp_path, "ac", ac_rows(s11={3.1: low, 5.0: high}))))
    assert float(found["s11_max_db"]) == max(low, high)
    assert found["s11_max_ghz"] == worst


def test_points_outside_the_band_ignored(tmp_path):
    print("gain 0 dB and S11 0 dB at 3.0 and 5.1 GHz, outside the band")
    rows = ac_rows(gain={3.0: 0.0, 5.1: 0.0, 4.5: 15.0}, s11={3.0: 0.0, 5.1: 0.0, 3.3: -12.0})
    found = figures(run("ac", write(tmp_path, "ac", rows)))
    print(found)
    assert (float(found["gain_min_db"]), found["gain_min_ghz"]) == (15.0, "4.5")
    assert (float(found["s11_max_db"]), found["s11_max_ghz"]) == (-12.0, "3.3")
    assert float(found["gain_4g5_db"]) == 15.0


def test_functions_agree_with_the_module(tmp_path):
    print("band.ac and band.noise called directly")
    write(tmp_path, "ac", ac_rows(gain={4.0: 13.5}, s11={3.7: -10.25}))
    found = dict(line.split(" = ") for line in band.ac(str(tmp_path / "ac.txt")))
    assert found == figures(run("ac", tmp_path))
    assert (float(found["gain_min_db"]), float(found["s11_max_db"])) == (13.5, -10.25)
    write(tmp_path, "noise", noise_rows(density={3.9: PORT_DENSITY}))
    found = dict(line.split(" = ") for line in band.noise(str(tmp_path / "noise.txt")))
    assert found == figures(run("noise", tmp_path))
    assert float(found["nf_max_db"]) == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert found["nf_max_ghz"] == "3.9"


# Sweeps that cannot be measured

@pytest.mark.parametrize("missing, text", [(3.1, "no sweep point at 3.1 GHz"),
                                           (4.5, "no single sweep point at 4.5 GHz"),
                                           (5.0, "no sweep point at 5 GHz")])
def test_refuses_missing_point(tmp_path, missing, text):
    print(f"sweep without its {missing} GHz point")
    assert_refused(run("ac", write(tmp_path, "ac", ac_rows(drop=(missing,)))), text)
    with pytest.raises(band.BandError, match=text):
        band.ac(str(tmp_path / "ac.txt"))


def set_field(rows, index, column, text):
    """The rows as text with one field replaced, or dropped for an empty text."""
    lines = [row(values) for values in rows]
    fields = lines[index].split()
    fields[column] = text
    lines[index] = " " + "  ".join(fields) + " \n"
    return "".join(lines)


def swapped(rows):
    rows[5], rows[6] = rows[6], rows[5]
    return "".join(row(values) for values in rows)


@pytest.mark.parametrize("label, text, message", [
    ("garbled number", set_field(ac_rows(), 8, 1, "1.3x+01"), "is not a number"),
    ("nan gain", set_field(ac_rows(), 8, 1, "nan"), "not finite"),
    ("three columns", set_field(ac_rows(), 8, 1, ""), "3 fields, expected 4"),
    ("empty file", "", "empty file"),
    ("frequency columns that differ", set_field(ac_rows(), 8, 2, "3.85000000e+09"), "frequency columns differ"),
    ("frequencies not rising", swapped(ac_rows()), "do not rise"),
])
def test_refuses_bad_ac_record(tmp_path, label, text, message):
    print(f"ac record with {label}: exit 1 and no figure")
    assert_refused(run("ac", write(tmp_path, "ac", text=text)), message)
    with pytest.raises(band.BandError, match=message):
        band.ac(str(tmp_path / "ac.txt"))


def test_refuses_missing_file(tmp_path):
    print("run folder without ac.txt")
    assert_refused(run("ac", tmp_path), "no such file")


# Noise figure

def test_noise_figure_of_the_port_alone():
    print("input noise equal to the port's own: NF = 10 log10 2")
    assert float(band.noise_figure_db(PORT_DENSITY)) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert float(band.noise_figure_db(0.0)) == 0.0


@pytest.mark.parametrize("low, high, worst", [(2.0, 1.5, "3.1"), (1.5, 2.0, "5")])
def test_noise_figure_maximum_either_edge(tmp_path, low, high, worst):
    print(f"density {low} and {high} times the port's at 3.1 and 5 GHz: worst at {worst} GHz")
    rows = noise_rows(density={3.0: 5 * PORT_DENSITY, 3.1: low * PORT_DENSITY, 5.0: high * PORT_DENSITY})
    found = figures(run("noise", write(tmp_path, "noise", rows)))
    print(found)
    assert float(found["nf_max_db"]) == pytest.approx(10 * math.log10(1 + max(low, high) ** 2), abs=1e-4)
    assert found["nf_max_ghz"] == worst
    assert float(found["nf_min_db"]) == pytest.approx(10 * math.log10(1.25), abs=1e-4)


@pytest.mark.parametrize("label, text, message", [
    ("a negative density", set_field(noise_rows(), 10, 1, "-1.00000000e-09"), "negative"),
    ("nan density", set_field(noise_rows(), 10, 1, "nan"), "not finite"),
    ("three columns", "".join(row(values + [0.0]) for values in noise_rows()), "3 fields, expected 2"),
])
def test_refuses_bad_noise_record(tmp_path, label, text, message):
    print(f"noise record with {label}: exit 1 and no figure")
    assert_refused(run("noise", write(tmp_path, "noise", text=text)), message)


# Command line

def test_folder_from_signoff_dir(tmp_path):
    print("run folder taken from SIGNOFF_DIR")
    write(tmp_path, "ac", ac_rows(gain={4.0: 13.5}))
    assert figures(run("ac", signoff_dir=tmp_path))["gain_min_db"] == "13.5"


def test_argument_overrides_signoff_dir(tmp_path):
    print("run folder argument taking precedence over SIGNOFF_DIR")
    good = write(tmp_path, "ac", ac_rows(gain={4.0: 13.5}))
    bad = tmp_path / "bad"
    bad.mkdir()
    write(bad, "ac", text="")
    assert figures(run("ac", good, signoff_dir=bad))["gain_min_db"] == "13.5"


@pytest.mark.parametrize("arguments, text", [(("ac",), "no run folder"), (("tran", "."), "usage"),
                                             ((), "usage"), (("ac", ".", "."), "usage")])
def test_refuses_bad_command_line(arguments, text):
    print(f"command line {arguments}")
    assert_refused(run(*arguments), text)
