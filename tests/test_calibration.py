# Refined calibration of the mixer termination

import os
import sys

import numpy as np
import pytest

from tests.conftest import ROOT, load_study

# the study imports its neighbour ac_bound by name
sys.path.insert(0, os.path.join(ROOT, "studies"))
calibrate = load_study("calibrate_termination")


def fake_differences(offsets):
    """ac - switching as a smooth function of the three coefficients, zero at offsets."""
    def differences(netlist, mixer, values, calibration, point, switching_gain, folder):
        x = np.array([calibration["factor"], calibration["alpha"], calibration["scale"]])
        slopes = np.array([[0.30, -1.0, 2.0], [0.10, 2.0, 1.5], [-0.20, 1.0, 1.0]])
        return slopes @ (x - np.array([3.0, 0.45, 0.6])) + np.array(offsets)
    return differences


@pytest.mark.parametrize("offsets", [(0.6, -0.2, -0.5), (-0.5, -0.2, 0.6)])
def test_refine_reaches_the_target_at_every_spot(monkeypatch, tmp_path, offsets):
    monkeypatch.setattr(calibrate, "spot_differences", fake_differences(offsets))
    start = {"factor": 3.2, "alpha": 0.43, "scale": 0.6}
    found = calibrate.refine(None, None, None, start, None, None, str(tmp_path))
    left = fake_differences(offsets)(None, None, None, found, None, None, None)
    print(f"refined {found}, ac - switching {left}")
    assert np.allclose(left, -calibrate.REFINE_TARGET_DB, atol=0.01)


def test_refine_stays_inside_its_bounds(monkeypatch, tmp_path):
    # a target that needs a scale past the top of the range
    monkeypatch.setattr(calibrate, "spot_differences",
                        lambda *arguments: np.array([-5.0, -5.0, -5.0]) + 0 * arguments[3]["scale"])
    found = calibrate.refine(None, None, None, {"factor": 3.0, "alpha": 0.4, "scale": 0.6}, None, None, str(tmp_path))
    low, high = calibrate.REFINE_BOUNDS
    assert all(low[index] <= value <= high[index]
               for index, value in enumerate((found["factor"], found["alpha"], found["scale"])))
