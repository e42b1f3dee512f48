import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# The layouts and the check need the klayout module, so a missing module fails here
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def run(script, *args):
    return subprocess.run([PYTHON, str(ROOT / script), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_layouts")
    result = run("tests/cases/rule_layouts.py", folder)
    assert result.returncode == 0, result.stderr
    return folder


def check(gds):
    result = run("layout/rule_check.py", gds)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1].startswith("rule_violations = ")
    return int(lines[-1].split("=")[1]), lines[:-1]


@pytest.mark.parametrize("name, rules", [
    ("clean", []),
    ("latchup", ["LU.b"]),
    ("wide_space", ["M2.e"]),
])
def test_counts(layouts, name, rules):
    count, lines = check(layouts / f"{name}.gds")
    assert count == len(rules)
    assert [line.split()[0] for line in lines] == rules


# Checks that cannot run

def test_unreadable_gds(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_text("not a stream file\n")
    result = run("layout/rule_check.py", path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_unknown_cell(layouts):
    result = run("layout/rule_check.py", layouts / "clean.gds", "no_such_cell")
    assert result.returncode != 0
    assert "no cell no_such_cell" in result.stderr


def test_missing_netlist(layouts, tmp_path):
    result = run("layout/rule_check.py", layouts / "clean.gds", "--netlist", tmp_path / "none.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_netlist_of_another_cell(layouts, tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other_cell a b\n.ends\n")
    result = run("layout/rule_check.py", layouts / "clean.gds", "--netlist", netlist)
    assert result.returncode != 0
    assert "does not define" in result.stderr


def test_netlist_of_the_cell(layouts, tmp_path):
    netlist = tmp_path / "clean.spice"
    netlist.write_text("* extracted\n.SUBCKT clean VDD VSS\n.ends\n")
    result = run("layout/rule_check.py", layouts / "clean.gds", "clean", "--netlist", netlist)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "rule_violations = 0"
