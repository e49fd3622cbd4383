# Passive mixer layout script, its layout checks and their two faults

import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

from lizard.block import LayoutError
from lizard.measure import capmatch, ring

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "designs", "rx_frontend", "layout", "passive_mixer.py")
NETLIST = os.path.join(ROOT, "build", "netlists", "passive_mixer.spice")
FAULTS = os.path.join(ROOT, "tests", "faults")
PAIRS = [("rfp", "rfn"), ("LOIP", "LOIN"), ("LOQP", "LOQN"), ("IFIP", "IFIN"), ("IFQP", "IFQN")]


def load_script(path=SCRIPT, name="passive_mixer_layout"):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mixer = load_script()


def netlist_text():
    assert os.path.isfile(NETLIST), "run make netlists"
    with open(NETLIST) as handle:
        return handle.read()


def changed(tmp_path, old, new):
    text = netlist_text()
    assert old in text, f"the netlist has no {old!r}"
    path = tmp_path / "passive_mixer.spice"
    path.write_text(text.replace(old, new))
    return str(path)


def draw(script, netlist, gds):
    environment = dict(os.environ, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, script, netlist, str(gds)], capture_output=True, text=True,
                          env=environment)


def patched_script(tmp_path, patch):
    """A copy of the layout script with a fault's patch applied, in a tree of its own."""
    tree = tmp_path / "tree"
    target = tree / "designs" / "rx_frontend" / "layout"
    target.mkdir(parents=True)
    shutil.copy(SCRIPT, target / "passive_mixer.py")
    result = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", os.path.join(FAULTS, patch)],
                            cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    print(f"{patch} applies to a copy of the mixer's layout script")
    return str(target / "passive_mixer.py")


def extract(tmp_path, gds):
    """signoff's extraction of a mixer GDS, through a configuration of its own."""
    config = tmp_path / "mixer.toml"
    config.write_text(f'include = "signoff/rx_frontend.limits.toml"\n[[cell]]\nname = "passive_mixer"\n'
                      f'schematic = "build/netlists/passive_mixer.spice"\nlayout = "{gds}"\nparasitics = "rc"\n')
    result = subprocess.run(["signoff", "extract", str(config), "passive_mixer"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return os.path.join(ROOT, "build", "extracted", "passive_mixer.spice")


# the reader

def test_sizes_of_the_netlist():
    finger, l, ng, resistors, caps = mixer.read_sizes(NETLIST)
    assert (finger, l, ng) == (2000, 130, 4)
    assert caps["CRFP"] == (28_000, 28_000) and caps["CI1"] == (5000, 5000)
    assert resistors["RBP"] == (500, 40_000)


@pytest.mark.parametrize("old, new, pattern", [
    ("XRQ2 IFQN VB VSS rppd w=0.5u l=40u m=1 b=0",
     "XRQ2 IFQN VB VSS rppd w=0.5u l=40u m=1 b=0\nXRX IFQN VSS VSS rppd w=0.5u l=4u m=1 b=0",
     "XRX: rppd is not a device"),
    ("XSI1 IFIP LOIP RFP VSS sg13_lv_nmos w=8u", "XSI1 IFIP LOIP RFP VSS sg13_lv_nmos w=10u", "switches differ"),
    ("XSI1 IFIP LOIP RFP VSS", "XSI1 IFIN LOIP RFP VSS", "I switches on"),
    ("XMDI VSS VSS VSS VSS sg13_lv_nmos w=16u", "XMDI VSS VSS VSS VSS sg13_lv_nmos w=12u", "XMDI: 8 fingers"),
    ("XCRFN LNAN RFN cap_cmim w=28u l=28u", "XCRFN LNAN RFN cap_cmim w=28u l=27u", "XCRFN: its size differs"),
])
def test_netlist_it_cannot_draw_is_refused(tmp_path, old, new, pattern):
    path = changed(tmp_path, old, new)
    with pytest.raises(LayoutError, match=pattern):
        mixer.draw(path)


def test_refusal_exits_2(tmp_path):
    path = changed(tmp_path, "XSI1 IFIP LOIP RFP VSS sg13_lv_nmos w=8u", "XSI1 IFIP LOIP RFP VSS sg13_lv_nmos w=10u")
    result = draw(SCRIPT, path, tmp_path / "out.gds")
    assert result.returncode == 2 and "XSI1" in result.stderr
    assert not (tmp_path / "out.gds").exists()


# the drawn mixer and its checks

@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mixer")
    gds = folder / "passive_mixer.gds"
    result = draw(SCRIPT, NETLIST, gds)
    assert result.returncode == 0, result.stderr
    return folder, str(gds)


def test_ring_check_passes_on_the_mixer(clean):
    passed, lines = ring.check(clean[1], "mix_ring_ring", "mix_quads", "passive_mixer")
    print("\n".join(lines))
    assert passed and "48 gate shapes inside" in lines[0]


def test_ring_gap_fault_is_caught(tmp_path):
    script = patched_script(tmp_path, "ring_gap.patch")
    gds = tmp_path / "passive_mixer.gds"
    result = draw(script, NETLIST, gds)
    assert result.returncode == 0, result.stderr
    passed, lines = ring.check(str(gds), "mix_ring_ring", "mix_quads", "passive_mixer")
    print("\n".join(lines))
    assert not passed and all("not one closed loop" in line for line in lines)


def test_match_check_passes_and_the_shield_fault_is_caught(clean, tmp_path, capsys):
    folder, gds = clean
    netlist = extract(folder, gds)
    arguments = [netlist] + [item for pair in PAIRS for item in ("--pair", *pair)] + ["--show", "LNAP", "LNAN"]
    assert capmatch.main(arguments) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "LNAP" in printed and "(not judged)" in printed

    script = patched_script(tmp_path, "lo_shield_cut.patch")
    faulty = tmp_path / "passive_mixer.gds"
    assert draw(script, NETLIST, faulty).returncode == 0
    netlist = extract(tmp_path, str(faulty))
    assert capmatch.main(arguments) == 1
    printed = capsys.readouterr().out
    print(printed)
    lines = [line for line in printed.splitlines() if line.startswith("LOIP")]
    assert lines and lines[-1].endswith("FAIL")


def test_shown_pair_that_is_not_there_fails(clean, capsys):
    netlist = os.path.join(ROOT, "tests", "cases", "splice", "extracted.spice")
    assert capmatch.main([netlist, "--pair", "LNAP", "RFIN", "--show", "LNAP", "VB9"]) == 2
    assert "no net VB9" in capsys.readouterr().out
