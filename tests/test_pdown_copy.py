# The pdown bench flattens the top cell by one level, so that the logic and the core
# each get a supply; its copy must stay equal to cells/hpf.spice.

import re

import pytest

from conftest import ROOT

TOP = ROOT / "cells" / "hpf.spice"
BENCH = ROOT / "benches" / "pdown.sp"

# bench nets for the top cell's ports, as the whole-circuit decks connect them
PORTS = {"vdd": "vdd", "vss": "0", "in": "in", "out": "out", "vcm": "vcm", "iref": "iref",
         "en": "en", "clk": "clk", "ctrl0": "ctrl0", "ctrl1": "ctrl1", "ctrl2": "ctrl2",
         "fr": "fr", "ready": "ready"}
SUPPLIES = {"xlogic": "vdd_logic", "xcore": "vdd_core"}


def body(text, name):
    found = re.search(rf"(?ims)^\.subckt {name}\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise AssertionError(f"no subcircuit {name}")
    return found[1].lower().split(), found[2]


def elements(text):
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].strip().lower()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return [line.split() for line in joined if line[0] in "xcrm"]


def top_as_flattened(top_text):
    ports, text = body(top_text, "hpf")
    assert sorted(ports) == sorted(PORTS), f"hpf ports changed: {ports}"
    flat = []
    for fields in elements(text):
        supply = SUPPLIES.get(fields[0], "vdd")
        nets = [supply if f == "vdd" else PORTS.get(f, f) for f in fields[1:]]
        flat.append(" ".join([fields[0], *nets]))
    return flat


def bench_copy(bench_text):
    names = {line.split()[0] for line in top_as_flattened(TOP.read_text())}
    return [" ".join(fields) for fields in elements(bench_text) if fields[0] in names]


def test_bench_copy_equals_the_top_cell():
    expected = top_as_flattened(TOP.read_text())
    copy = bench_copy(BENCH.read_text())

    assert sorted(copy) == sorted(expected)


def test_a_changed_instance_is_found():
    text = BENCH.read_text().replace("cwout out 0 100f", "cwout out 0 150f")

    assert sorted(bench_copy(text)) != sorted(top_as_flattened(TOP.read_text()))


def test_a_missing_instance_is_found():
    text = re.sub(r"(?m)^xboost .*$", "", BENCH.read_text())

    assert sorted(bench_copy(text)) != sorted(top_as_flattened(TOP.read_text()))


def test_a_top_cell_without_hpf_is_refused():
    with pytest.raises(AssertionError, match="no subcircuit hpf"):
        top_as_flattened("* empty\n")
