# The powerup and restore benches set flops of the gate netlist by instance; each
# instance must still be the flop that the bench names.

import re

import pytest

from conftest import ROOT

NETLIST = ROOT / "build" / "seq" / "hpf_seq.spice"
PORT_FLOPS = {"READY": "awake"}


def flops(text):
    """Flop name for each instance of the gate netlist, from its Q net."""
    found = {}
    for instance, q in re.findall(r"(?m)^(X\d+) (\S+) CLK \S+ \S+ VDDL VSS sg13g2_dfr\w+", text):
        found[instance.lower()] = PORT_FLOPS.get(q, q.removeprefix("gates_"))
    return found


def powerup_presets(text):
    return re.findall(r"(?m)^Spreset_(\w+?)_(?:m|mb|s|sb) x1\.xseq\.(x\d+)\.", text)


def restore_presets(text):
    return re.findall(r"(?m)^\* (\w+)\n\.ic v\(xdut\.xlogic\.xseq\.(x\d+)\.", text)


@pytest.fixture(scope="module")
def netlist_flops():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing; make seq builds it")
    return flops(NETLIST.read_text())


@pytest.mark.parametrize("bench, reader, count", [
    ("powerup.sp", powerup_presets, 48),
    ("restore.sp", restore_presets, 10),
])
def test_presets_name_their_flops(netlist_flops, bench, reader, count):
    presets = reader((ROOT / "benches" / bench).read_text())

    assert len(presets) == count
    for name, instance in presets:
        assert netlist_flops.get(instance) == name, f"{bench}: {instance} is not {name}"


def test_a_moved_instance_is_found(netlist_flops):
    text = (ROOT / "benches" / "restore.sp").read_text()
    first = restore_presets(text)[0][1]
    other = next(instance for instance in netlist_flops if instance != first)
    moved = restore_presets(text.replace(f"xseq.{first}.", f"xseq.{other}."))

    assert any(netlist_flops.get(instance) != name for name, instance in moved)
