# Shared test fixtures

import importlib.util
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lizard.prims import guard_ring, pair, write_cell  # noqa: E402


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    """The signed-off primitive instances, drawn once into a folder."""
    folder = str(tmp_path_factory.mktemp("gds"))
    sys.path.insert(0, os.path.join(ROOT, "designs", "prims"))
    import draw
    assert draw.main(folder) == 0
    return folder


@pytest.fixture
def pair_cell():
    return pair(name="pair_nmos_abba")


def write(cell, circuit, folder):
    paths = write_cell(cell, circuit, str(folder))
    return paths[0]


def ringed(folder, **options):
    core, circuit = pair(name="pair_nmos_abba", **options)
    cell, wrapped = guard_ring(core, "ptap", circuit, name="guard_ring_ptap")
    return cell, wrapped


def load_bench(name):
    """A script of benches/ as a module."""
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
