# Receiver front end schematic: start-up, power down, bias sweep and LNA equations

import csv
import os
import re

import numpy as np
import pytest

from lizard.measure import wake, wrdata
from lizard.spice import figures, header, port_bench, prepare, simulate
from tests.conftest import ROOT, load_study

NETLIST = os.path.join(ROOT, "build", "netlists", "rx_frontend.spice")
BENCHES = os.path.join(ROOT, "build", "benches")
SLOWEST = ("ss", "wcs", 0, 1.08)
FASTEST = ("ff", "bcs", 85, 1.32)


def bench_text(name):
    path = os.path.join(BENCHES, f"{name}.spice")
    assert os.path.isfile(path), f"{path} is missing: run make netlists"
    with open(path) as handle:
        return handle.read()


def run_bench(folder, name, point, change=None):
    """Run one xschem testbench at a corner, its cells taken from the deck itself."""
    with open(NETLIST) as handle:
        prepare(str(folder), handle.read())
    text = bench_text(name)
    if change:
        text = change(text)
    return simulate(str(folder), f"{name}.sp", header(f"{name} bench", *point) + "\n" + text)


@pytest.mark.parametrize("point", [SLOWEST, FASTEST], ids=["slowest", "fastest"])
def test_startup_from_power_down(tmp_path, point):
    print(f"start-up from power down at {point}")
    run_bench(tmp_path, "wake", point)
    lines = wake.measure(str(tmp_path))
    found = dict(re.findall(r"^(\w+) = (\S+)$", "\n".join(lines), re.M))
    print("\n".join(lines))
    assert float(found["idd_op_ma"]) > 1.0
    assert float(found["wake_ns"]) < 1000


def test_power_down_current_with_gated_startup(tmp_path):
    print(f"supply current with PD high at {FASTEST}, the leakiest point")
    found = figures(run_bench(tmp_path, "dc", FASTEST), ["idd_active_ma", "idd_pd_ua"])
    print(found)
    assert found["idd_pd_ua"] < 2
    assert found["idd_active_ma"] > 1


def ungated_startup(text):
    """Deliberate test bug: the start-up branch ignores PD, as in finding DR9."""
    block = re.search(r"^\.subckt lna_bias .*?^\.ends", text, re.M | re.S | re.I)
    assert block, "no lna_bias subcircuit in the bench"
    body = block.group(0)
    pull_up = re.compile(r"^(XMSP \S+) PD ", re.M | re.I)
    pull_down = re.compile(r"^(XMSD \S+) PD ", re.M | re.I)
    assert pull_up.search(body) and pull_down.search(body), "start-up devices not found"
    body = pull_down.sub(r"\1 VSS ", pull_up.sub(r"\1 VSS ", body))
    return text[:block.start()] + body + text[block.end():]


def test_ungated_startup_breaks_power_down(tmp_path):
    print("a start-up branch left ungated in power down draws more than 2 uA")
    found = figures(run_bench(tmp_path, "dc", ("tt", "typ", 27, 1.2), ungated_startup), ["idd_pd_ua"])
    print(found)
    assert found["idd_pd_ua"] > 2


@pytest.mark.parametrize("corner", ["tt,typ,27,1.2", "ss,wcs,85,1.08"])
def test_lna_equations_against_operating_point(tmp_path, corner):
    print(f"Z_in and A_LNA from the equations against the schematic at {corner}")
    assert os.path.isfile(NETLIST), "run make netlists"
    status = load_study("lna_op").main(["--netlist", NETLIST, "--out", str(tmp_path), "--corner", corner])
    assert status == 0


@pytest.fixture(scope="module")
def sweep_rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    assert os.path.isfile(NETLIST), "run make netlists"
    assert load_study("bias_sweep").main(["--netlist", NETLIST, "--out", str(folder)]) == 0
    with open(folder / "bias_sweep.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 5 * 3 * 3 * 3
    return rows


def extreme(rows, name, pick):
    row = pick(rows, key=lambda row: float(row[name]))
    return float(row[name]), f"{row['process']} {row['passive']} {row['temp']} C {row['vdd']} V"


@pytest.mark.parametrize("name, pick, bound", [
    ("phase_margin_deg", min, 60),
    ("vb2_above_floor_v", min, 0),
    ("vb2_below_ceiling_v", min, 0),
    ("pmos3_share", max, 0.25),
    ("pmos4_share", max, 0.25),
    ("pmos3_ratio", max, 1.5),
    ("pmos4_ratio", max, 1.5),
    ("vsd3_v", max, 0.25),
    ("vsd4_v", max, 0.25),
    ("m2_margin_v", min, 0),
])
def test_bias_sweep_holds(sweep_rows, name, pick, bound):
    value, where = extreme(sweep_rows, name, pick)
    print(f"{'lowest' if pick is min else 'highest'} {name} over the sweep: {value:.4g} at {where}")
    assert value >= bound if pick is min else value <= bound


@pytest.mark.parametrize("name", ["vsd3_v", "vsd4_v"])
def test_load_drop_at_slow_hot_low_supply(sweep_rows, name):
    rows = [row for row in sweep_rows if row["process"] == "ss" and row["temp"] == "85" and float(row["vdd"]) == 1.08]
    value, where = extreme(rows, name, max)
    print(f"highest {name} at ss, 85 C, 1.08 V: {value:.4g} V at {where}")
    assert len(rows) == 3 and value <= 0.12


def test_supply_current_at_1v2(sweep_rows):
    rows = [row for row in sweep_rows if float(row["vdd"]) == 1.2]
    value, where = extreme(rows, "idd_ma", max)
    print(f"highest supply current at 1.2 V: {value:.4g} mA at {where}")
    assert value <= 6


def test_m1_saturated_everywhere(sweep_rows):
    value, where = extreme(sweep_rows, "m1_margin_v", min)
    print(f"lowest M1 VDS - VDSAT over the sweep: {value:.4g} V at {where}")
    assert value >= 0


KICK = port_bench("pulse(0 10m 1n 10p 10p 1n 100n)", "10n") + """
.control
tran 1p 12n 0 1p
linearize v(lnap) v(lnan)
let output = v(lnap) - v(lnan)
wrdata kick.txt output
.endc
.end
"""


@pytest.mark.parametrize("point", [("ff", "bcs", 0, 1.32), ("ss", "wcs", 85, 1.08)], ids=["fast", "slow"])
def test_boost_loop_settles(tmp_path, point):
    print(f"a 10 mV step at RFIN leaves no ringing through the gm-boost loop at {point}")
    with open(NETLIST) as handle:
        prepare(str(tmp_path), handle.read())
    simulate(str(tmp_path), "kick.sp", "\n".join([header("boost loop kick", *point), ".include rx_frontend.spice", KICK]))
    time, output = wrdata.read_rows(str(tmp_path / "kick.txt"), 2).T
    step = np.ptp(output[(time >= 1e-9) & (time < 2e-9)])

    # Judge what is left after the slow drift of the coupling capacitors is taken out
    late = (time >= 6e-9) & (time < 12e-9)
    residual = output[late] - np.polyval(np.polyfit(time[late], output[late], 1), time[late])
    print(f"step {step * 1e3:.2f} mV, late residual {np.ptp(residual) * 1e6:.2f} uV")
    assert step > 0.05
    assert np.ptp(residual) < 1e-3 * step
