# Port connectivity of wires-only cells

import pytest

from lizard.measure import wires
from tests.small import wires as draw_wires

SCHEMATIC = """* two routed nets, each end tied to the other
.subckt small A1 A2 B1 B2
XTA A1 A2 ptap1 R=1m
XTB B1 B2 ptap1 R=1m
.ends small
"""


@pytest.fixture
def schematic(tmp_path):
    path = tmp_path / "small.spice"
    path.write_text(SCHEMATIC)
    return str(path)


def check(gds, spice, capsys):
    status = wires.main([gds, spice, "--cell", "small"])
    output = capsys.readouterr().out
    print(output)
    return status, output


def test_matching_wires_pass(tmp_path, schematic, capsys):
    print("two wires labelled at both ends against ties A1-A2 and B1-B2")
    status, output = check(draw_wires(tmp_path / "good.gds"), schematic, capsys)
    assert status == 0 and "4 ports on 2 nets" in output


@pytest.mark.parametrize("options, message", [
    (dict(bridge=True), "A1 and B1 are apart in the schematic and one net in the layout (a short)"),
    (dict(cut=True), "A1 and A2 are one net in the schematic and apart in the layout (an open)"),
    (dict(labels=("A1", "A2", "B1")), "port B2 has no label in the layout"),
    (dict(labels=("A1", "A2", "B1", "B2", "X")), "label X is not a port of the schematic"),
])
def test_faults_fail(tmp_path, schematic, capsys, options, message):
    print(f"wires drawn with {options}")
    status, output = check(draw_wires(tmp_path / "bad.gds", **options), schematic, capsys)
    assert status == 1 and message in output


def test_label_off_metal_fails(tmp_path, schematic, capsys):
    print("a label over empty space")
    status, output = check(draw_wires(tmp_path / "off.gds", labels=("A1", "A2", "B1", "B2", "Y")), schematic, capsys)
    assert status == 2 and "label Y is not on drawn Metal3" in output


def test_schematic_with_a_device_is_refused(tmp_path, capsys):
    print("a schematic that holds a transistor is not for this check")
    spice = tmp_path / "device.spice"
    spice.write_text(SCHEMATIC.replace("XTB B1 B2 ptap1 R=1m", "XM1 B1 A1 B2 B2 sg13_lv_nmos w=1u l=0.13u"))
    status, output = check(draw_wires(tmp_path / "good.gds"), str(spice), capsys)
    assert status == 2 and "is not a tie" in output


@pytest.mark.parametrize("missing", ["gds", "spice", "cell"])
def test_missing_inputs_fail(tmp_path, schematic, capsys, missing):
    print(f"missing {missing}")
    gds = draw_wires(tmp_path / "good.gds")
    if missing == "gds":
        gds = str(tmp_path / "none.gds")
    if missing == "spice":
        schematic = str(tmp_path / "none.spice")
    if missing == "cell":
        (tmp_path / "other.spice").write_text(SCHEMATIC.replace("small", "other"))
        schematic = str(tmp_path / "other.spice")
    status, _ = check(gds, schematic, capsys)
    assert status == 2


def test_garbled_gds_fails(tmp_path, schematic, capsys):
    print("garbled GDS")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file" * 3)
    status, _ = check(str(path), schematic, capsys)
    assert status == 2
