import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(SCRIPTS))


def write_wrdata(path, names, columns):
    """A file laid out as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    with open(path, "w") as out:
        out.write(" " + " ".join(f"{name:<15}" for name in names) + " \n")
        for row in zip(*columns):
            out.write(" " + " ".join(f"{value: .8e}" for value in row) + " \n")
    return path


def run_script(script, *arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPTS / script), *map(str, arguments)],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


@pytest.fixture
def wrdata():
    return write_wrdata


@pytest.fixture
def run():
    return run_script


@pytest.fixture
def read_figures():
    return figures


@pytest.fixture
def cases():
    return CASES
