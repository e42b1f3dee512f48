#!/usr/bin/env python3
# Datasheet plot of the five codes' responses, from the ac bench's data of a sign-off run
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="run folder of the ac bench at one corner")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
    for code in range(5):
        table = wrdata.read(args.folder / f"ac_corner_code{code}.txt", ["frequency", "vm(out)", "vm(insrc)"])
        gain = 20 * np.log10(table["vm(out)"] / table["vm(insrc)"])
        axes.semilogx(table["frequency"], gain, label=f"code {code}")

    axes.set_xlim(0.05, 1e4)
    axes.set_ylim(-40, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("OUT / IN (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    if args.title:
        axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
