# Corner frequency of a first-order high-pass

import argparse
import math
import sys

import numpy as np

from measure import MeasureError
from measure import wrdata

FLAT_SPAN = 100.0
FLAT_TOL = 0.01


def _sweep(freq, gain):
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if freq.ndim != 1 or gain.ndim != 1:
        raise MeasureError("frequency and gain must be 1-D")
    if freq.size == 0 or gain.size == 0:
        raise MeasureError("empty sweep")
    if freq.size != gain.size:
        raise MeasureError(
            f"{freq.size} frequencies but {gain.size} gain values")
    if freq.size < 2:
        raise MeasureError("sweep has a single point")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasureError("non-finite value in sweep")
    if np.any(freq <= 0):
        raise MeasureError(f"non-positive frequency {freq.min():g}")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies not strictly increasing")
    if np.any(gain <= 0):
        raise MeasureError(f"non-positive gain {gain.min():g}")
    return freq, gain


def _loglog(freq, gain, f):
    return float(np.exp(np.interp(np.log(f), np.log(freq), np.log(gain))))


def gain_at(freq, gain, f):
    freq, gain = _sweep(freq, gain)
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(
            f"{f:g} Hz outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return _loglog(freq, gain, f)


def corner_frequency(freq, gain):
    freq, gain = _sweep(freq, gain)
    top = gain[-1]

    # Passband flatness over the top two decades
    f_low = max(freq[-1] / FLAT_SPAN, freq[0])
    inside = freq > f_low
    window = np.concatenate(([_loglog(freq, gain, f_low)], gain[inside]))
    spread = window.max() / window.min() - 1.0
    if spread > FLAT_TOL:
        if top == window.max():
            raise MeasureError(
                f"gain still rises {100 * spread:.3g}% from {f_low:g} Hz "
                f"to {freq[-1]:g} Hz: the sweep does not reach the passband")
        raise MeasureError(
            f"gain varies {100 * spread:.3g}% from {f_low:g} Hz "
            f"to {freq[-1]:g} Hz: no flat passband at the top of the sweep")

    # Crossing of passband / sqrt(2)
    target = top / math.sqrt(2.0)
    above = gain >= target
    edges = np.flatnonzero(above[1:] != above[:-1])
    if edges.size == 0:
        raise MeasureError(
            f"gain never falls to {target:g} (passband {top:g}): "
            f"the sweep starts above f_c at {freq[0]:g} Hz")
    if edges.size > 1:
        where = ", ".join(f"{freq[i]:g}" for i in edges)
        raise MeasureError(
            f"gain crosses {target:g} {edges.size} times (near {where} Hz): "
            f"not a high-pass response")

    i = edges[0]
    lf = np.log(freq[i:i + 2])
    lg = np.log(gain[i:i + 2])
    t = (math.log(target) - lg[0]) / (lg[1] - lg[0])
    return float(math.exp(lf[0] + t * (lf[1] - lf[0])))


def worst(values, pick):
    if pick not in ("min", "max"):
        raise MeasureError(f"pick must be 'min' or 'max', not {pick!r}")
    if not values:
        raise MeasureError("no values to pick from")

    best_key = best = None
    for key, value in values.items():
        if math.isnan(value):
            raise MeasureError(f"{key}: value is nan")
        if best_key is None:
            best_key, best = key, value
        elif value < best if pick == "min" else value > best:
            best_key, best = key, value
    return best_key, best


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.fc")
    parser.add_argument("file")
    parser.add_argument("--out", default="vm(out)")
    parser.add_argument("--in", dest="inp", default="vm(in)")
    parser.add_argument("--name", default="fc_hz")
    args = parser.parse_args(argv)

    try:
        data = wrdata.read(args.file, ["frequency", args.out, args.inp])
        drive = data[args.inp]
        if np.any(drive <= 0):
            raise MeasureError(f"{args.file}: {args.inp} is not positive")
        fc = corner_frequency(data["frequency"], data[args.out] / drive)
    except MeasureError as err:
        print(f"{args.name}: {err}", file=sys.stderr)
        return 1

    print(f"{args.name} = {fc:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
