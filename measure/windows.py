# Sequencer windows in clock cycles, from a wake-up record

import argparse
import sys

import numpy as np

from measure import MeasureError
from measure import wrdata
from measure.settle import record


def crossings(time, signal, level, rising):
    """Times at which the signal crosses level upward (or downward), interpolated."""
    time, signal = record(time, signal)
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def windows(time, clock, boost, ready):
    """BOOST's length and READY's delay from BOOST's rise, in clock periods.

    BOOST rises at the first clock edge that the sequencer counts, so its rise
    stands for that edge. The threshold is half the clock's swing, and the
    period is the median spacing of the clock's rising edges.
    """
    time, clock = record(time, clock)
    level = 0.5 * (clock.min() + clock.max())
    if clock.max() - clock.min() <= 0:
        raise MeasureError("the clock never moves")

    clock_edges = crossings(time, clock, level, rising=True)
    if clock_edges.size < 3:
        raise MeasureError(f"{clock_edges.size} rising clock edges, need at least 3")
    period = float(np.median(np.diff(clock_edges)))

    boost_rises = crossings(time, boost, level, rising=True)
    if boost_rises.size == 0:
        raise MeasureError("BOOST never rises")
    if boost_rises.size > 1:
        raise MeasureError(f"BOOST rises {boost_rises.size} times")
    start = boost_rises[0]

    boost_falls = crossings(time, boost, level, rising=False)
    boost_falls = boost_falls[boost_falls > start]
    if boost_falls.size == 0:
        raise MeasureError("BOOST never falls after it rises")

    ready_rises = crossings(time, ready, level, rising=True)
    ready_rises = ready_rises[ready_rises > start]
    if ready_rises.size == 0:
        raise MeasureError("READY never rises after BOOST")

    return ((boost_falls[0] - start) / period,
            (ready_rises[0] - start) / period)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.windows")
    parser.add_argument("file")
    parser.add_argument("--columns", nargs=4, required=True,
                        metavar=("TIME", "CLOCK", "BOOST", "READY"))
    parser.add_argument("--expect", nargs=2, type=float, required=True,
                        metavar=("BOOST", "READY"),
                        help="cycles of BOOST and of READY's delay")
    parser.add_argument("--tolerance", type=float, default=1.0)
    args = parser.parse_args(argv)

    try:
        data = wrdata.read(args.file, args.columns)
        boost, ready = windows(*(data[name] for name in args.columns))
    except MeasureError as err:
        print(f"windows: {err}", file=sys.stderr)
        return 1

    print(f"boost_cycles = {boost:.4g}")
    print(f"ready_cycles = {ready:.4g}")

    # Both counts are printed first, so a wrong window still shows its figure.
    misses = [f"{name} {value:.4g} cycles, expected {expected:g} +- {args.tolerance:g}"
              for name, value, expected in (("BOOST", boost, args.expect[0]),
                                            ("READY", ready, args.expect[1]))
              if abs(value - expected) > args.tolerance]
    if misses:
        print("windows: " + "; ".join(misses), file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
