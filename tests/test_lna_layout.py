# Balun LNA layout script and its netlist reader

import importlib.util
import os
import subprocess
import sys

import klayout.db as kdb
import pytest

from lizard.block import LayoutError
from lizard.schematic import NetlistError, read_subckt
from lizard.tech import LAYERS, TEXT

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "designs", "rx_frontend", "layout", "balun_lna.py")
CASE = os.path.join(ROOT, "tests", "cases", "lna_layout", "balun_lna.spice")
PORTS = ["RFIN", "LNAP", "LNAN", "VB1", "VBCS", "VB2", "VDD", "VSS"]


def load_script():
    spec = importlib.util.spec_from_file_location("balun_lna_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lna = load_script()


def changed(tmp_path, old, new):
    """The case netlist with one line changed, written to a file of its own."""
    with open(CASE) as handle:
        text = handle.read()
    assert old in text, f"the case has no {old!r}"
    path = tmp_path / "balun_lna.spice"
    path.write_text(text.replace(old, new))
    return str(path)


def run_script(netlist, gds):
    return subprocess.run([sys.executable, SCRIPT, netlist, str(gds)], capture_output=True, text=True)


# the reader

def test_reader_reads_each_kind_of_device():
    print("reading the case netlist")
    ports, devices = read_subckt(CASE, "balun_lna")
    assert ports == PORTS
    found = {device.name: device for device in devices}
    assert sorted(found) == sorted(lna.EXPECTED)
    assert found["M1"].model == "sg13_lv_nmos" and found["M1"].nm("w") == 40_000 and found["M1"].count("ng") == 8
    assert found["M3"].model == "sg13_lv_pmos" and found["M3"].nets == ["A3", "VB2", "VDD", "VDD"]
    assert found["RS"].model == "rppd" and (found["RS"].nm("w"), found["RS"].nm("l")) == (4000, 5600)
    assert found["CC"].model == "cap_cmim" and found["CC"].nets == ["RFIN", "G2"]

    # a continuation line carries M2's finger count
    assert found["M2"].count("ng") == 48


def test_sizes_of_the_case():
    sizes = lna.read_sizes(CASE)
    assert sizes.m1 == (5000, 130, 8)
    assert sizes.m2 == (2500, 130, 48)
    assert sizes.loads == (2500, 130, 16, 4)
    assert sizes.resistors["RB1"] == (500, 40_000)
    assert sizes.caps["CB"] == (20_000, 20_000)


@pytest.mark.parametrize("text, message", [
    ("XRB1 VB1 G1 VSS rppd w=0.5u l=40u m=1 b=0",
     "XRB1 VB1 G1 VSS rppd w=0.5u l=40u m=1 b=0\nXR5 VB1 VSS VSS rppd w=0.5u l=4u m=1 b=0"),
])
def test_unknown_device_is_refused(tmp_path, text, message):
    path = changed(tmp_path, text, message)
    with pytest.raises(LayoutError, match="XR5: rppd is not a device that balun_lna.py places"):
        lna.read_sizes(path)


@pytest.mark.parametrize("old, new, pattern", [
    ("w=120u l=0.13u\n+ ng=48", "w=120u l=0.13u\n+ ng=47", "XM2: ng=47"),
    ("w=40u l=0.13u ng=8", "w=40u l=0.13u ng=6", "XM1: w=40u in 6 fingers"),
    ("w=160u l=0.13u ng=64", "w=150u l=0.13u ng=60", "XM4: 60 fingers .* not a whole multiple of XM3"),
    ("w=20u l=0.13u ng=4 m=1", "w=10u l=0.13u ng=4 m=1", "XMD1: 4 fingers of 2.5u"),
    ("XCB LNAN G1 cap_cmim w=20u l=20u", "XCB LNAN G1 cap_cmim w=75u l=75.01u",
     "XCB: 75 x 75.01 um is outside one MIM device"),
    ("XR4 LNAN A4 VSS rppd w=3u l=2.4u m=1 b=0", "XR4 LNAN A4 VSS rppd w=3u l=2.4u m=1 b=1", "XR4: b=1"),
    ("XRG G2 VBCS VSS rppd w=0.5u", "XRG G2 VBCS VSS rppd w=0.495u", "XRG: w=0.495u l=40u is under the rppd minimum"),
    ("XM1 LNAP G1 RFIN VSS", "XM1 LNAP G1 RFIN VDD", "XM1: sg13_lv_nmos on LNAP G1 RFIN VDD is not the drawn"),
    ("XM3 A3 VB2 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=16 m=1", "XM3 A3 VB2 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=16 m=2",
     "XM3: m=2"),
])
def test_size_it_cannot_draw_is_refused(tmp_path, old, new, pattern):
    path = changed(tmp_path, old, new)
    print(f"drawing with {new.splitlines()[-1]!r}")
    with pytest.raises(LayoutError, match=pattern):
        lna.draw(path)


def test_sizes_at_the_limits_are_read(tmp_path):
    path = changed(tmp_path, "XCB LNAN G1 cap_cmim w=20u l=20u", "XCB LNAN G1 cap_cmim w=75u l=75u")
    assert lna.read_sizes(path).caps["CB"] == (75_000, 75_000)


def test_missing_device_is_refused(tmp_path):
    path = changed(tmp_path, "XMD2 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 m=1\n", "")
    with pytest.raises(LayoutError, match="has no XMD2"):
        lna.read_sizes(path)


@pytest.mark.parametrize("old, new, pattern", [
    ("w=4u l=5.6u", "w=4x l=5.6u", "'4x' is not a number"),
    ("XCC RFIN G2 cap_cmim", "XCC RFIN G2 VSS cap_cmim", "3 terminals for cap_cmim"),
    ("XCB LNAN G1 cap_cmim", "XCB LNAN G1 cap_rfcmim", "cap_rfcmim is not a device"),
    (".ends", "", "has no .ends"),
    (".subckt balun_lna", ".subckt balun_lna2", "no subcircuit balun_lna"),
])
def test_garbled_netlist_fails(tmp_path, old, new, pattern):
    path = changed(tmp_path, old, new)
    with pytest.raises(NetlistError, match=pattern):
        read_subckt(path, "balun_lna")


def test_missing_netlist_exits_2(tmp_path):
    result = run_script(str(tmp_path / "none.spice"), tmp_path / "out.gds")
    assert result.returncode == 2
    assert "No such file" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_refusal_exits_2_naming_the_device(tmp_path):
    path = changed(tmp_path, "w=120u l=0.13u\n+ ng=48", "w=120u l=0.13u\n+ ng=47")
    result = run_script(path, tmp_path / "out.gds")
    print(result.stderr)
    assert result.returncode == 2
    assert "XM2" in result.stderr
    assert not (tmp_path / "out.gds").exists()


# the drawn cell

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("lna") / "balun_lna.gds"
    print("drawing the case netlist")
    result = run_script(CASE, gds)
    assert result.returncode == 0, result.stderr
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout


def test_ports_are_labelled_in_the_top_cell_only(drawn):
    top = drawn.top_cell()
    assert top.name == "balun_lna"
    labels = {}
    for metal, text_layer in TEXT.items():
        index = drawn.layer(*LAYERS[text_layer])
        for cell in drawn.each_cell():
            for shape in cell.shapes(index).each():
                labels.setdefault(shape.text.string, []).append(cell.name)
    assert sorted(labels) == sorted(PORTS)
    assert all(cells == ["balun_lna"] for cells in labels.values())


def test_no_kit_cell_is_placed(drawn):
    names = [cell.name for cell in drawn.each_cell()]
    print(f"{len(names)} cells")
    assert all(name == "balun_lna" or name.startswith("lna_") for name in names), names


def test_mims_at_the_schematic_size(drawn):
    """Which plate faces which net is LVS's to judge (the top plate is listed first)."""
    mim = drawn.layer(*LAYERS["MIM"])
    areas = sorted(round(kdb.Region(cell.begin_shapes_rec(mim)).area() / 1e6) for cell in drawn.each_cell()
                   if cell.name in ("lna_cb", "lna_cc"))
    assert areas == [400, 2025]


def test_schematic_netlist_draws(tmp_path):
    """Today's netlist from make netlists draws without an error."""
    netlist = os.path.join(ROOT, "build", "netlists", "balun_lna.spice")
    assert os.path.isfile(netlist), "run make netlists"
    result = run_script(netlist, tmp_path / "balun_lna.gds")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("cell, children", [("balun_lna", []), ("passive_mixer", []), ("lna_bias", ["ota"])])
def test_cell_netlists_hold_one_cell_and_what_it_uses(cell, children):
    path = os.path.join(ROOT, "build", "netlists", f"{cell}.spice")
    assert os.path.isfile(path), "run make netlists"
    with open(path) as handle:
        names = [line.split()[1] for line in handle if line.lower().startswith(".subckt ")]
    assert sorted(names) == sorted([cell] + children)


def test_picture_of_a_missing_gds_fails(tmp_path):
    script = os.path.join(ROOT, "studies", "layout_picture.py")
    result = subprocess.run([sys.executable, script, str(tmp_path / "none.gds"), str(tmp_path / "out.png")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert not (tmp_path / "out.png").exists()
