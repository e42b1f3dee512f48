# Small layouts for tests/test_rule_check.py, written into the folder given
import pathlib
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
METAL2 = (10, 0)


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def tie(layout, cell, x, y):
    box(layout, cell, ACTIV, x, y, x + 1, y + 1)
    box(layout, cell, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)


def nmos(layout, cell, x, y):
    box(layout, cell, ACTIV, x, y, x + 2, y + 1)
    box(layout, cell, GATPOLY, x + 0.9, y - 0.2, x + 1.1, y + 1.2)


def clean():
    layout, cell = new_layout("clean")
    tie(layout, cell, 0, 0)
    nmos(layout, cell, 3, 0)
    box(layout, cell, METAL2, 0, 5, 0.5, 10)
    box(layout, cell, METAL2, 0.8, 5, 1.3, 10)
    return layout


def latchup():
    layout, cell = new_layout("latchup")
    tie(layout, cell, 0, 0)
    nmos(layout, cell, 3, 0)
    nmos(layout, cell, 26, 0)
    return layout


def wide_space():
    layout, cell = new_layout("wide_space")
    box(layout, cell, METAL2, 0, 0, 0.5, 2)
    box(layout, cell, METAL2, 0.7, 0, 1.2, 2)
    return layout


if __name__ == "__main__":
    folder = pathlib.Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for make in (clean, latchup, wide_space):
        make().write(str(folder / f"{make.__name__}.gds"))
