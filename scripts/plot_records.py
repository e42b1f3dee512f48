#!/usr/bin/env python3
# Plot of the electrode-step recovery and the false-restore runs from the model records
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, wrdata  # noqa: E402
from scripts.model_records import (FALSE_CODES, FALSE_START, NOMINAL_HZ, RTL_COLUMNS,  # noqa: E402
                                   STEP_BAND, STEP_TIME, STEPS, read_trips)

FAST_WINDOW = 100e-6


def baseline(folder, name):
    table = wrdata.read(folder / f"{name}.txt", RTL_COLUMNS)
    return table["time"], 1e3 * (table["v(out)"] - table["v(vb)"])


def rest_level(time, values, name):
    before = (time < 0) & (time >= -0.05)
    if not before.any():
        raise MeasureError(f"{name}.txt has no rest record before the step")
    return values[before].mean()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/plot_records.py")
    parser.add_argument("folder", type=Path, help="output folder of scripts/model_records.py")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)

    figure, ((whole, zoom), (fast, tone)) = plt.subplots(2, 2, figsize=(8, 5.6), dpi=100)
    band = 1e3 * STEP_BAND

    # FR low: the stack alone
    rests = []
    for name, size in STEPS.items():
        tag = f"step_{name}_fr_low"
        time, values = baseline(args.folder, tag)
        time = time - STEP_TIME
        rests.append(rest_level(time, values, tag))
        label = f"{1000 * size:+.0f} mV step"
        whole.plot(time, values, label=label)
        zoom.plot(time, values, label=label)
    rest = sum(rests) / len(rests)
    for axes in (whole, zoom):
        axes.set_xlim(-0.1, None)
        axes.set_xlabel("time after step (s)")
        axes.grid(True, alpha=0.3)
    zoom.axhspan(rest - band, rest + band, color="tab:green", alpha=0.15,
                 label=f"rest +/-{band:g} mV")
    zoom.set_ylim(rest - 5 * band, rest + 5 * band)
    whole.set_ylabel("VA - VB (mV)")
    whole.set_title("electrode step, lowest code, FR low", fontsize=9)
    zoom.set_title("return to baseline, FR low", fontsize=9)
    zoom.legend(fontsize=7, loc="upper right")

    # FR high: the restore
    for name, size in STEPS.items():
        tag = f"step_{name}_fr_high"
        time, values = baseline(args.folder, tag)
        time = time - STEP_TIME
        near = (time > -0.1 * FAST_WINDOW) & (time < FAST_WINDOW)
        fast.plot(1e6 * time[near], values[near], label=f"{1000 * size:+.0f} mV step")
    fast.axhspan(rest - band, rest + band, color="tab:green", alpha=0.3,
                 label=f"rest +/-{band:g} mV")
    fast.set_xlabel("time after step (us)")
    fast.set_ylabel("VA - VB (mV)")
    fast.set_title("electrode step, lowest code, FR high", fontsize=9)
    fast.grid(True, alpha=0.3)
    fast.legend(fontsize=7, loc="upper right")

    # false restore
    trip_pos, trip_neg = read_trips(args.folder)
    # highest code first, as its fast sine fills a band that would hide the other
    for code in sorted(FALSE_CODES, reverse=True):
        time, values = baseline(args.folder, f"false_code{code}")
        later = time >= FALSE_START
        tone.plot(time[later] - FALSE_START, values[later], linewidth=0.6,
                  label=f"code {code}, {10 * NOMINAL_HZ[code]:g} Hz")
    for trip in (trip_pos, trip_neg):
        tone.axhline(1e3 * trip, color="tab:red", linestyle="--", linewidth=1)
    tone.plot([], [], color="tab:red", linestyle="--", label="comparator trips")
    tone.set_xlabel("time after the sine starts (s)")
    tone.set_ylabel("VA - VB (mV)")
    tone.set_title("100 mVpp at 10 f_c, FR high", fontsize=9)
    tone.grid(True, alpha=0.3)
    tone.legend(fontsize=7, loc="lower right")

    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError) as error:
        print(f"plot records: {error}", file=sys.stderr)
        sys.exit(1)
