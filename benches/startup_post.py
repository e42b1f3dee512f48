#!/usr/bin/env python3
# startup: I(VDD) within 5 % of its final value for good, VB back at VCM
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, wrdata  # noqa: E402
from measure.settle import settle_time  # noqa: E402

EN_RISE = 5e-6
FINAL_FROM = 70e-6


def main():
    table = wrdata.read(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt", ["time", "idd", "v(vb)"])
    time, idd, vb = table["time"], table["idd"], table["v(vb)"]
    tail = time >= FINAL_FROM
    if tail.sum() < 2:
        raise MeasureError("record ends before the final-value window")
    final = float(idd[tail].mean())
    if final <= 0:
        raise MeasureError(f"final supply current {final:g} A is not positive")
    if abs(vb[-1] - 0.35) > 15e-3:
        raise MeasureError(f"VB ends at {vb[-1]:.4f} V, more than 15 mV from VCM: the servo never started")
    settle = settle_time(time, idd - final, 0.05 * final, start=EN_RISE, hold=5e-6)
    print(f"settle_us = {settle * 1e6:.6g}")
    print(f"idd_final_na = {final * 1e9:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
