"""Every lv MOSFET in the cells lies inside the lv model's fitted range."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEVICE = re.compile(
    r"^\s*(x\S+)\s.*\bsg13_lv_[np]mos\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)", re.IGNORECASE)

# lv model range: L 0.13 to 10 um, W 0.15 to 10 um a finger
L_RANGE = (0.13, 10.0)
W_FINGER_RANGE = (0.15, 10.0)


def devices():
    for path in sorted((ROOT / "cells").glob("*.spice")):
        for line in path.read_text().splitlines():
            match = DEVICE.match(line)
            if match:
                name, width, length, fingers = match.groups()
                yield path.name, name, float(width), float(length), int(fingers)


def test_cells_have_devices():
    assert sum(1 for _ in devices()) > 50


def test_lv_devices_inside_model_range():
    outside = []
    for cell, name, width, length, fingers in devices():
        finger = width / fingers
        if not (L_RANGE[0] <= length <= L_RANGE[1]
                and W_FINGER_RANGE[0] - 1e-9 <= finger <= W_FINGER_RANGE[1] + 1e-9):
            outside.append(f"{cell} {name} w={width}u l={length}u ng={fingers}")
    assert not outside, outside


def test_wide_finger_caught():
    line = "xsink sink VNB VSS VSS sg13_lv_nmos w=147u l=0.6u ng=7"
    name, width, length, fingers = DEVICE.match(line).groups()
    assert float(width) / int(fingers) > W_FINGER_RANGE[1]
