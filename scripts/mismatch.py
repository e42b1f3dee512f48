#!/usr/bin/env python3
"""Run 200 mismatch samples of the offset bench and of the middle code's f_c at tt; write doc/mismatch.rst."""
import argparse
from datetime import date
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/hpf.toml"
NOMINAL_MID_HZ = 8.0


def figure(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log.read_text(), re.M) if log.exists() else None
    return float(match.group(1)) if match else None


def samples(bench, name, count, jobs, out):
    folder = Path(out, bench)
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", str(count), "-j", str(jobs), "--out", str(folder)]
    subprocess.run(command, capture_output=True, text=True)
    values, missing = [], []
    for index in range(1, count + 1):
        run = folder / "spec" / bench / f"tt_sample_{index}"
        # a deck logs to run.log, a command bench to command.log
        value = figure(run / "run.log", name)
        if value is None:
            value = figure(run / "command.log", name)
        if value is None:
            missing.append(index)
        else:
            values.append(value)
    return values, missing, " ".join(command[:10])


def limit_of(row_name):
    for row in tomllib.loads(Path("signoff/hpf.limits.toml").read_text())["spec"]:
        if row["name"] == row_name:
            return row
    raise SystemExit(f"mismatch: no row {row_name} in the limits")


def table(title, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - Figure", "     - Value"]
    for key, value in rows:
        lines += [f"   * - {key}", f"     - {value}"]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", default="build/mismatch")
    parser.add_argument("--doc", default="doc/mismatch.rst")
    args = parser.parse_args()

    offset_max = limit_of("offset")["max"]
    nominal_max = limit_of("fc_nominal")["max"]
    offsets, offset_missing, offset_command = samples("offset", "va_mv", args.samples, args.jobs, args.out)
    fcs, fc_missing, fc_command = samples("ac", "fc_code2_hz", args.samples, args.jobs, args.out)
    if len(offsets) < 2 or len(fcs) < 2:
        print("mismatch: too few samples gave a figure", file=sys.stderr)
        return 1

    mean, sigma = statistics.mean(offsets), statistics.stdev(offsets)
    offset_pass = sum(abs(value) <= offset_max for value in offsets)
    errors = [100 * (value / NOMINAL_MID_HZ - 1) for value in fcs]
    fc_mean, fc_sigma = statistics.mean(fcs), statistics.stdev(fcs)
    fc_pass = sum(abs(error) <= nominal_max for error in errors)

    lines = [
        "Mismatch",
        "========",
        "",
        f"We run {args.samples} mismatch samples of the offset bench and of the ac bench at tt,",
        f"with signoff's fixed seeds, on the extracted core (the netlists of {CONFIG}), in the run of",
        f"{date.today().isoformat()}.",
        "The offset bench reports abs(VA - VCM) at the middle code. The ac bench gives the middle code's f_c, which we compare with",
        f"its nominal {NOMINAL_MID_HZ:g} Hz. This file is written by scripts/mismatch.py",
        "(``make mismatch``); edit the script, not the tables.",
        "",
        "Offset",
        "------",
        "",
    ]
    lines += table("Offset of VA, middle code, tt", [
        ("Samples with a figure", f"{len(offsets)} of {args.samples}"),
        ("Mean (mV)", f"{mean:.3f}"),
        ("Sigma (mV)", f"{sigma:.3f}"),
        ("Mean plus 3 sigma (mV)", f"{mean + 3 * sigma:.3f}"),
        ("Worst (mV)", f"{max(offsets):.3f}"),
        (f"Yield, at most {offset_max:g} mV", f"{offset_pass} of {len(offsets)} ({100 * offset_pass / len(offsets):.1f} %)"),
    ])
    lines += ["", f"Run: ``{offset_command}``.", ""]
    if offset_missing:
        lines += [f"Samples without a figure: {', '.join(map(str, offset_missing))}.", ""]
    lines += ["Middle code f_c", "---------------", ""]
    lines += table("Middle code f_c, tt", [
        ("Samples with a figure", f"{len(fcs)} of {args.samples}"),
        ("Mean (Hz)", f"{fc_mean:.3f}"),
        ("Sigma (Hz)", f"{fc_sigma:.3f} ({100 * fc_sigma / fc_mean:.2f} % of the mean)"),
        ("Lowest and highest (Hz)", f"{min(fcs):.3f} and {max(fcs):.3f}"),
        ("Worst error against 8 Hz (%)", f"{max(errors, key=abs):.2f}"),
        (f"Yield, within {nominal_max:g} % of 8 Hz", f"{fc_pass} of {len(fcs)} ({100 * fc_pass / len(fcs):.1f} %)"),
    ])
    lines += ["", f"Run: ``{fc_command}``.", ""]
    if fc_missing:
        lines += [f"Samples without a figure: {', '.join(map(str, fc_missing))}.", ""]
    Path(args.doc).write_text("\n".join(lines))
    print(f"mismatch: wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
