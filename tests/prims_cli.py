# Primitive command-line checks

import os
import subprocess
import sys
import time

import pytest

from tests.conftest import ROOT


def run(command, arguments, out, one_core=False):
    """Run a subcommand of `python -m lizard.prims` into the folder out."""
    line = [sys.executable, "-m", "lizard.prims", command] + arguments + ["--out", str(out)]
    env = dict(os.environ, PYTHONPATH=ROOT, OMP_NUM_THREADS="1")
    pin = None
    if one_core:
        first = min(os.sched_getaffinity(0))

        def pin():
            os.sched_setaffinity(0, {first})

    return subprocess.run(line, capture_output=True, text=True, cwd=ROOT, env=env, preexec_fn=pin, timeout=60)


def with_option(arguments, *options):
    """A copy of a command line with new values for some of its options, given as option, value, ..."""
    arguments = list(arguments)
    for option, value in zip(options[::2], options[1::2]):
        arguments[arguments.index(option) + 1] = value
    return arguments


def refused(command, arguments, message, folder):
    """Check that a command line exits with status 2, gives the message on stderr and writes nothing."""
    result = run(command, arguments, folder)
    print(f"  {result.stderr.strip()}")
    assert result.returncode == 2, result.stderr
    assert message in result.stderr
    assert list(folder.iterdir()) == []


def drawing_test(command, arguments, name, nets, seconds=None):
    """A test that a good command line writes name.gds and name.spice with the two nets' centroids together.

    With seconds, the command runs on one core and must finish within that time."""

    def test(tmp_path):
        print(f"drawing {name} from its command line{' on one core' if seconds else ''}")
        start = time.perf_counter()
        result = run(command, arguments, tmp_path, one_core=seconds is not None)
        took = time.perf_counter() - start
        print(f"took {took:.2f} s")
        assert result.returncode == 0, result.stderr

        # check both files and the lines that name them
        for suffix in (".gds", ".spice"):
            path = tmp_path / f"{name}{suffix}"
            assert path.stat().st_size > 0
            assert f"wrote {path}" in result.stdout

        assert f"centroids of {nets[0]} and {nets[1]}: 0.0 nm apart" in result.stdout
        assert "warning" not in result.stderr
        if seconds is not None:
            assert took < seconds

    return test


def bad_input_test(command, cases):
    """A test that refuses each (case, arguments, message) of cases, with the message and no file written."""

    @pytest.mark.parametrize("case, arguments, message", cases, ids=[case for case, _, _ in cases])
    def test(tmp_path, case, arguments, message):
        print(f"bad input: {case}")
        refused(command, arguments, message, tmp_path)

    return test


def overwrite_test(command, good, bad):
    """A test that a bad command line leaves the files of an earlier good one as they were."""

    def test(tmp_path):
        print(f"a bad input leaves the files of an earlier {command} cell untouched")
        assert run(command, good, tmp_path).returncode == 0
        before = {path.name: path.read_bytes() for path in tmp_path.iterdir()}
        result = run(command, bad, tmp_path)
        assert result.returncode == 2, result.stderr
        assert {path.name: path.read_bytes() for path in tmp_path.iterdir()} == before

    return test


def folder_test(command, good):
    """A test that an output folder under a plain file, or a plain file as the folder, is refused."""

    def test(tmp_path):
        print("output folder under a plain file, and a plain file as the folder")
        blocker = tmp_path / "plain"
        blocker.write_text("not a folder\n")
        for out, words in ((blocker / "gds", "cannot be written"), (blocker, "is not a folder")):
            result = run(command, good, out)
            assert result.returncode == 2, result.stderr
            assert "out:" in result.stderr and words in result.stderr
        assert sorted(path.name for path in tmp_path.iterdir()) == ["plain"]

    return test
