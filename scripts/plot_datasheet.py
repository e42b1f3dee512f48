#!/usr/bin/env python3
# Datasheet plots from the ac, wakeup and restore benches' data of one sign-off run
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
OFFSETS = ["0.2", "-0.2"]
VCM = 0.35

# wake-up deck's timing: EN at 2 us, clock edges at 0.5 us past each microsecond
EN_US = 2.0
FIRST_EDGE_US = 2.5
CYCLE_US = 1.0
WAKEUP_END_US = 124

# restore deck's timing: the electrode step at 2.2 us
STEPS = ["0.3", "-0.3"]
STEP_US = 2.2
RESTORE_END_US = 82.2
# the corner whose restore runs stop in the solver (pending in signoff/pending); a short run
# at any other corner is an error, since the caption draws those corners
RESTORE_STOPS = {"ff_hot"}


def ac_corners(folder, output):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), dpi=100, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for code in range(5):
            table = wrdata.read(folder / corner / f"ac_corner_code{code}.txt",
                                ["frequency", "vm(out)", "vm(insrc)"])
            gain = 20 * np.log10(table["vm(out)"] / table["vm(insrc)"])
            axis.semilogx(table["frequency"], gain, label=f"code {code}")
        axis.set_xlim(0.05, 1e4)
        axis.set_ylim(-40, 3)
        axis.set_xlabel("frequency (Hz)")
        axis.set_title(corner, fontsize=9)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("OUT / IN (dB)")
    axes[-1].legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def sequence(time_us):
    """BOOST, BOOST_BIAS and READY against time, from the sequencer's cycle counts."""
    cycle = np.floor((time_us - FIRST_EDGE_US) / CYCLE_US)
    running = time_us >= FIRST_EDGE_US
    boost = running & (cycle < 64)
    bias = running & (cycle >= 32) & (cycle < 64)
    ready = running & (cycle >= 96)
    return boost, bias, ready


def voltage_panel(axis, runs):
    """VA and VB against time, one colour a run; runs are (table, label, colour)."""
    for table, label, color in runs:
        axis.plot(1e6 * table["time"], table["v(out)"], color=color, lw=1, label=f"VA, {label}")
        axis.plot(1e6 * table["time"], table["v(xdut.vb)"], color=color, lw=0.8, ls="--",
                  label=f"VB, {label}")
    axis.set_ylabel("voltage (V), tt")
    axis.legend(fontsize=6, loc="upper right", ncol=2)
    axis.grid(True, alpha=0.3)


def difference_panel(axis, runs, xlabel, end_us):
    """VA - VB in mV with the 2 mV band; runs are (table, label, colour, style)."""
    for table, label, color, style in runs:
        difference = 1000 * (table["v(out)"] - table["v(xdut.vb)"])
        axis.plot(1e6 * table["time"], difference, color=color, ls=style, lw=0.8, label=label)
    axis.axhspan(-2, 2, color="green", alpha=0.1)
    axis.set_ylim(-6, 6)
    axis.set_ylabel("VA - VB (mV)")
    axis.set_xlabel(xlabel)
    axis.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.3), ncol=3)
    axis.grid(True, alpha=0.3)
    axis.set_xlim(0, end_us)


def record(path):
    return wrdata.read(path, ["time", "v(out)", "v(xdut.vb)"])


def wakeup(folder, output):
    figure, axes = plt.subplots(3, 1, figsize=(6.5, 6.9), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": [1.1, 1.4, 1.4]})

    # digital lines
    time_us = np.linspace(0, WAKEUP_END_US, 6201)
    boost, bias, ready = sequence(time_us)
    lines = [("EN", time_us >= EN_US), ("BOOST", boost), ("BOOST_BIAS", bias),
             ("BR[4:1] = 1111", boost), ("READY", ready)]
    for row, (name, level) in enumerate(lines):
        base = -1.5 * row
        axes[0].plot(time_us, base + level.astype(float), color="black", lw=1)
        axes[0].text(-2, base + 0.3, name, ha="right", fontsize=7)
    for cycle in (0, 32, 64, 96):
        edge = FIRST_EDGE_US + cycle * CYCLE_US
        for axis in axes:
            axis.axvline(edge, color="grey", lw=0.5, ls=":")
        axes[0].text(edge + 0.5, 1.2, f"cycle {cycle}", fontsize=6)
    axes[0].set_yticks([])
    axes[0].set_ylim(-6.4, 1.8)

    # VA and VB, both offsets at tt; VA - VB, every corner and offset
    voltage_panel(axes[1], [(record(folder / f"tt_va_offset_{offset}" / "wakeup.txt"),
                             f"set {float(offset):+.1f} V", color)
                            for offset, color in zip(OFFSETS, ["tab:red", "tab:blue"])])
    difference_panel(axes[2], [(record(folder / f"{corner}_va_offset_{offset}" / "wakeup.txt"),
                                f"{corner}, {float(offset):+.1f} V", color, style)
                               for corner, color in zip(CORNERS, ["black", "tab:blue", "tab:red"])
                               for offset, style in zip(OFFSETS, ["-", "--"])],
                     f"time (us), EN rises at {EN_US:g} us", WAKEUP_END_US)

    figure.tight_layout()
    figure.savefig(output)


def restore(folder, output):
    figure, axes = plt.subplots(3, 1, figsize=(6.5, 6.9), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": [1.1, 1.4, 1.4]})

    # digital lines of the +300 mV run at tt, as simulated
    names = ["v(xdut.outw)", "v(xdut.boost)", "v(xdut.boost_bias)", "v(ready)"]
    table = wrdata.read(folder / "tt_step_0.3" / "lines.txt", ["time", *names])
    time_us = 1e6 * table["time"]
    swing = table["v(ready)"].max()
    for row, (name, label) in enumerate(zip(names, ["OUTW", "BOOST", "BOOST_BIAS", "READY"])):
        base = -1.5 * row
        axes[0].plot(time_us, base + table[name] / swing, color="black", lw=1)
        axes[0].text(-1.5, base + 0.3, label, ha="right", fontsize=7)
    axes[0].axvline(STEP_US, color="grey", lw=0.5, ls=":")
    axes[0].text(STEP_US + 0.5, 1.2, "step", fontsize=6)
    axes[0].set_yticks([])
    axes[0].set_ylim(-5, 1.8)

    # VA and VB, both steps at tt; VA - VB, every corner and step whose run went to its end
    voltage_panel(axes[1], [(record(folder / f"tt_step_{step}" / "restore.txt"),
                             f"{1000 * float(step):+.0f} mV step", color)
                            for step, color in zip(STEPS, ["tab:red", "tab:blue"])])
    runs = []
    for corner, color in zip(CORNERS, ["black", "tab:blue", "tab:red"]):
        for step, style in zip(STEPS, ["-", "--"]):
            table = record(folder / f"{corner}_step_{step}" / "restore.txt")
            if 1e6 * table["time"][-1] < RESTORE_END_US - 1:
                if corner not in RESTORE_STOPS:
                    raise SystemExit(f"restore plot: the {corner} run at {step} V stopped early")
                print(f"restore plot: the {corner} run at {step} V stopped early, left out")
                continue
            runs.append((table, f"{corner}, {1000 * float(step):+.0f} mV", color, style))
    difference_panel(axes[2], runs, f"time (us), electrode step at {STEP_US:g} us", RESTORE_END_US)

    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="spec folder of a sign-off run of signoff/hpf.toml")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    ac_corners(args.run / "ac", args.out / "ac_corners.png")
    wakeup(args.run / "wakeup", args.out / "wakeup.png")
    restore(args.run / "restore", args.out / "restore.png")


if __name__ == "__main__":
    main()
