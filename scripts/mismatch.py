#!/usr/bin/env python3
"""Mismatch samples of the ac bench at three corners and of the offset bench at tt; writes doc/mismatch.rst."""
import argparse
from datetime import date
import os
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/hpf.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
NOMINAL_MID_HZ = 8.0


def figure(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log.read_text(), re.M) if log.exists() else None
    return float(match.group(1)) if match else None


def run_samples(bench, corner, count, jobs, out):
    """Run the bench's samples at one corner and return its folder and command line."""
    folder = Path(out, f"{bench}_{corner}")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(count),
               "-j", str(jobs), "--out", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    return folder, " ".join(command[:10])


def collect(folder, bench, corner, count, names):
    """Per-sample figures by name, and the samples that lack any of them."""
    values = {name: [] for name in names}
    missing = []
    for index in range(1, count + 1):
        run = folder / "spec" / bench / f"{corner}_sample_{index}"
        # a deck logs to run.log, a command bench to command.log
        found = {}
        for name in names:
            value = figure(run / "run.log", name)
            found[name] = value if value is not None else figure(run / "command.log", name)
        if None in found.values():
            missing.append(index)
            continue
        for name in names:
            values[name].append(found[name])
    return values, missing


def limit_of(row_name):
    for row in tomllib.loads(Path("signoff/hpf.limits.toml").read_text())["spec"]:
        if row["name"] == row_name:
            return row
    raise SystemExit(f"mismatch: no row {row_name} in the limits")


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def spread(values):
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    return mean, sigma


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit"
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=200, help="offset samples at tt")
    parser.add_argument("--fc-samples", type=int, default=100, help="ac samples at each corner")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", default="build/mismatch")
    parser.add_argument("--doc", default="doc/mismatch.rst")
    args = parser.parse_args()

    # never more workers than the cores this process may use
    jobs = max(1, min(args.jobs, len(os.sched_getaffinity(0))))
    ratio_min = limit_of("fc_ratio")["min"]
    offset_max = limit_of("offset")["max"]
    nominal_max = limit_of("fc_nominal")["max"]
    source = revision()

    names = ["fc_ratio", "fc_code0_hz", "fc_code2_hz"]
    ac, commands, failed = {}, {}, []
    for corner in CORNERS:
        folder, commands[corner] = run_samples("ac", corner, args.fc_samples, jobs, args.out)
        ac[corner] = collect(folder, "ac", corner, args.fc_samples, names)
    folder, offset_command = run_samples("offset", "tt", args.samples, jobs, args.out)
    offset_values, offset_missing = collect(folder, "offset", "tt", args.samples, ["va_mv"])
    offsets = offset_values["va_mv"]

    lines = [
        "Mismatch",
        "========",
        "",
        "The lowest code is a single unit branch, so the f_c ratio carries that unit's mismatch",
        "against the 64 units of the highest code. We check it with mismatch samples of the ac",
        "bench at each corner, and the offset of VA with samples of the offset bench at tt.",
        f"The samples run on the extracted core (the netlists of {CONFIG}) with signoff's fixed",
        f"seeds, sample n with seed n, in the run of {date.today().isoformat()} on {source}.",
        "This page is written by scripts/mismatch.py (``make mismatch``); edit the script, not",
        "the tables.",
        "",
        "f_c ratio",
        "---------",
        "",
        f"Each corner has {args.fc_samples} samples. Every sample of the ac bench gives the five codes'",
        "f_c at that corner, and the table puts the lowest code (code 0) beside the middle code",
        f"(code 2). The design aims at a mean minus 3 sigma of the ratio of at least {ratio_min:g}, the",
        "specification's limit for the ratio, at every corner.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        values, missing = ac[corner]
        if missing:
            failed.append(f"ac at {corner}")
        if len(values["fc_ratio"]) < 2:
            rows.append([corner, f"{len(values['fc_ratio'])} of {args.fc_samples}"] + ["no figure"] * 6)
            continue
        mean, sigma = spread(values["fc_ratio"])
        low = mean - 3 * sigma
        code0, code0_sigma = spread(values["fc_code0_hz"])
        middle, middle_sigma = spread(values["fc_code2_hz"])
        below = sum(value < ratio_min for value in values["fc_ratio"])
        rows.append([
            corner,
            f"{len(values['fc_ratio'])} of {args.fc_samples}",
            f"{mean:.2f} +- {sigma:.2f}",
            f"{low:.2f}",
            f"{min(values['fc_ratio']):.2f} ({below} below {ratio_min:g})",
            f"{code0:.3f} +- {100 * code0_sigma / code0:.1f} %",
            f"{middle:.3f} +- {100 * middle_sigma / middle:.1f} %",
            "met" if low >= ratio_min else "missed",
        ])
    lines += list_table("f_c ratio and the f_c of codes 0 and 2, mean +- sigma",
                        ["Corner", "Samples with a figure", "Ratio", "Ratio mean - 3 sigma", "Lowest ratio",
                         "Code 0 f_c (Hz)", "Code 2 f_c (Hz)", f"Mean - 3 sigma >= {ratio_min:g}"], rows)
    lines += ["", "Runs:", ""]
    lines += [f"- ``{commands[corner]}``" for corner in CORNERS]
    lines.append("")
    for corner in CORNERS:
        if ac[corner][1]:
            lines += [f"Samples without a figure at {corner}: {', '.join(map(str, ac[corner][1]))}.", ""]

    middles = ac["tt"][0]["fc_code2_hz"]
    if middles:
        errors = [100 * (value / NOMINAL_MID_HZ - 1) for value in middles]
        inside = sum(abs(error) <= nominal_max for error in errors)
        lines += [
            "Middle code against its nominal",
            "-------------------------------",
            "",
            f"At tt the middle code's f_c from the same samples is compared with its nominal {NOMINAL_MID_HZ:g} Hz.",
            "",
        ]
        lines += list_table("Middle code f_c, tt", ["Figure", "Value"], [
            ["Lowest and highest (Hz)", f"{min(middles):.3f} and {max(middles):.3f}"],
            [f"Worst error against {NOMINAL_MID_HZ:g} Hz (%)", f"{max(errors, key=abs):.2f}"],
            [f"Within {nominal_max:g} % of {NOMINAL_MID_HZ:g} Hz",
             f"{inside} of {len(middles)} ({100 * inside / len(middles):.1f} %)"],
        ])
        lines.append("")

    lines += ["Offset", "------", "",
              f"The offset bench reports abs(VA - VCM) at the middle code, {args.samples} samples at tt.", ""]
    if offset_missing:
        failed.append("offset at tt")
    if len(offsets) >= 2:
        mean, sigma = spread(offsets)
        inside = sum(abs(value) <= offset_max for value in offsets)
        lines += list_table("Offset of VA, middle code, tt", ["Figure", "Value"], [
            ["Samples with a figure", f"{len(offsets)} of {args.samples}"],
            ["Mean (mV)", f"{mean:.3f}"],
            ["Sigma (mV)", f"{sigma:.3f}"],
            ["Mean plus 3 sigma (mV)", f"{mean + 3 * sigma:.3f}"],
            ["Worst (mV)", f"{max(offsets):.3f}"],
            [f"At most {offset_max:g} mV", f"{inside} of {len(offsets)} ({100 * inside / len(offsets):.1f} %)"],
        ])
    else:
        lines.append(f"Only {len(offsets)} of {args.samples} samples gave a figure.")
    lines += ["", f"Run: ``{offset_command}``.", ""]
    if offset_missing:
        lines += [f"Samples without a figure: {', '.join(map(str, offset_missing))}.", ""]

    Path(args.doc).write_text("\n".join(lines))
    print(f"mismatch: wrote {args.doc}")
    if failed:
        print(f"mismatch: samples without a figure in {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
