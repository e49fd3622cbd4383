# Shared test fixtures

import importlib.util
import os
import re
import subprocess
import sys

import pytest

# rewrite the asserts of the shared checks too; pytest does so only for test files by itself
pytest.register_assert_rewrite("tests.prims_cli", "tests.small")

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


def load_study(name):
    """A script of studies/ as a module."""
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "studies", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_module(module, *arguments, signoff_dir=None):
    """A post-processing module run as signoff runs it, with SIGNOFF_DIR only when given."""
    env = dict(os.environ, PYTHONPATH=ROOT)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, "-m", module] + [str(argument) for argument in arguments]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env, timeout=60)


def printed(result):
    """The name = value lines of a run that must have succeeded, values as printed."""
    assert result.returncode == 0, result.stderr
    return dict(re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", result.stdout, re.M))
