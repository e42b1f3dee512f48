#!/usr/bin/env python3
"""Run each block's shortest bench at the range crossings and write doc/crossings.rst."""
import argparse
from datetime import date
import re
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/crossings/hpf_crossings.toml"
LIMIT_FILES = ["signoff/hpf.limits.toml", "signoff/hpf.toml"]
FIGURE_LINE = re.compile(r"^(\w+) (\w+)( [^:]*)?: (.*)$")


def limits():
    rows = {}
    for path in LIMIT_FILES:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            rows[row["figure"]] = row
    return rows


# Benches judged over mismatch samples: the figure, its row's statistic and the sample count.
SAMPLED = {"offset": ("va_mv", 30)}


def sampled_figure(folder, bench, corner, name, count):
    """Absolute mean plus three sigma of a figure over the mismatch samples' logs, or None."""
    values = []
    for index in range(1, count + 1):
        log = Path(folder, "spec", bench, f"{corner}_sample_{index}", "run.log")
        found = re.search(rf"^{name}\s*=\s*(\S+)", log.read_text(), re.M) if log.exists() else None
        if found is None:
            return None
        values.append(float(found.group(1)))
    return abs(statistics.mean(values)) + 3 * statistics.stdev(values)


def run(bench, corner, out):
    folder = f"{out}/{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", folder]
    if bench in SAMPLED:
        command += ["--samples", str(SAMPLED[bench][1])]
    result = subprocess.run(command, capture_output=True, text=True)
    figures, errors = {}, []
    if bench in SAMPLED:
        name, count = SAMPLED[bench]
        value = sampled_figure(folder, bench, corner, name, count)
        if value is None:
            errors.append(f"{name} missing in a sample's log")
        else:
            figures[(name, f"mean plus 3 sigma of {count} samples")] = value
        if result.returncode != 0:
            errors.append(f"signoff sim exit {result.returncode}: {result.stderr.strip()[-300:]}")
        return bench, corner, figures, errors, " ".join(command)
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            params = (match.group(3) or "").strip()
            for item in match.group(4).split(", "):
                name, _, value = item.partition("=")
                try:
                    figures[(name.strip(), params)] = float(value)
                except ValueError:
                    errors.append(item.strip())
        elif line.startswith(bench) or "error" in line.lower() or "not measured" in line:
            errors.append(line.strip())
    if result.returncode != 0 and not figures:
        errors.append(f"signoff sim exit {result.returncode}: {result.stderr.strip()[-300:]}")
    return bench, corner, figures, errors, " ".join(command[:6])


def verdict(row, value):
    if row is None:
        return "", "no limit"
    low, high = row.get("min"), row.get("max")
    limit = " to ".join(str(v) for v in (low, high) if v is not None)
    if low is not None and high is None:
        limit = f"at least {low}"
    if high is not None and low is None:
        limit = f"at most {high}"
    met = (low is None or value >= low) and (high is None or value <= high)
    scope = ""
    if row.get("corners"):
        scope = f" ({', '.join(row['corners'])} only)"
    if row.get("stretch"):
        scope += " (stretch)"
    return limit + scope, "met" if met else "MISSED"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--doc", default="doc/crossings.rst")
    args = parser.parse_args()

    config = tomllib.loads(Path(CONFIG).read_text())
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, args.out), [(b, c) for b in benches for c in corners]))

    rows = limits()
    described = {c["name"]: c for c in config["corner"]}
    lines = [
        "Range crossings",
        "===============",
        "",
        "Each block's shortest bench is run once where the supply, temperature and process",
        "extremes cross, and where the passives sit at the opposite extreme to the",
        "transistors. The figures below are written by scripts/crossings.py (``make",
        f"crossings``) from ``signoff sim`` runs of the schematic on {date.today().isoformat()}.",
        "The file is generated, so edit the script rather than the table. The limits are the",
        "specification's, judged here at corners that it does not name, so a miss is a",
        "finding rather than a sign-off result.",
        "",
        ".. list-table:: Crossing corners",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Devices",
        "     - Supply (V)",
        "     - Temperature (C)",
        "     - Passives",
    ]
    for name in corners:
        c = described[name]
        lines += [f"   * - {name}", f"     - {c['process']}", f"     - {c['vdd']}", f"     - {c['temp']}", f"     - {c.get('res', '')}"]
    misses = 0
    for bench in benches:
        lines += ["", bench, "-" * len(bench), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Corner", "     - Figure", "     - Value", "     - Limit", "     - Status"]
        notes = []
        for b, corner, figures, errors, command in results:
            if b != bench:
                continue
            if not figures:
                lines += [f"   * - {corner}", "     - (none)", "     - ", "     - ", "     - RUN FAILED"]
                misses += 1
            for (name, params), value in figures.items():
                limit, status = verdict(rows.get(f"{bench}.{name}"), value)
                misses += status == "MISSED"
                label = f"{name} ({params})" if params else name
                lines += [f"   * - {corner}", f"     - {label}", f"     - {value:.4g}", f"     - {limit}", f"     - {status}"]
            notes += [f"{corner}: {error}" for error in errors]
        if notes:
            lines += ["", "Messages from the runs:", ""] + [f"- ``{note}``" for note in notes]
    lines += ["", f"Misses and failed runs in this table: {misses}.", ""]
    Path(args.doc).write_text("\n".join(lines))
    print(f"crossings: wrote {args.doc}, {misses} misses or failed runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
