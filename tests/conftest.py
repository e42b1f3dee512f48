# Shared fixtures

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def write_wrdata(tmp_path):
    # Same layout as ngspice wrdata with wr_vecnames and wr_singlescale
    def write(name, columns):
        path = tmp_path / name
        names = list(columns)
        rows = zip(*columns.values())
        lines = ["".join(f" {n:<15}" for n in names)]
        lines += ["".join(f" {x:.8e} " for x in row) for row in rows]
        path.write_text("\n".join(lines) + "\n")
        return path
    return write


@pytest.fixture
def run_module():
    def run(module, *args):
        return subprocess.run(
            [sys.executable, "-m", module, *map(str, args)],
            cwd=ROOT, capture_output=True, text=True)
    return run
