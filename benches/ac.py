#!/usr/bin/env python3
# ac bench: f_c of the five codes at the corner, and the middle code at typical
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, wrdata  # noqa: E402
from measure.fc import corner_frequency, gain_at, worst  # noqa: E402

NOMINAL_HZ = [1.0, 3.0, 8.0, 24.0, 64.0]
CODES = [(0, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0), (1, 1, 1, 1)]
MIDDLE = 2

DECK = """* ac bench, code {code}
.include {header}
.include {netlist}
.option method=gear reltol=1e-4 gmin=1e-15

* supply and reference
vdd vdd 0 {{vdd}}
iref 0 iref 10n
ciref iref 0 1p
vvcm vcmsrc 0 0.35
rvcm vcmsrc vcm 10k

* control, through driver resistance
ven ensrc 0 {{vdd}}
ren ensrc en 1k
{branches}
vboost boostsrc 0 0
rboost boostsrc boost 1k
vbias biassrc 0 0
rbias biassrc boostbias 1k

* signal source, 1 kOhm
vin insrc 0 dc 0.35 ac 1
rin insrc in 1k

xcore vdd 0 iref en br1 br2 br3 br4 vcm out vb vb vnb hpf_core
xboost out vb boost boostbias vnb 0 hpf_boost
vfre fre 0 {fre}
vfre_n fre_n 0 {fre_n}
xrestore vdd 0 out vb vnb fre fre_n outw hpf_restore
xcin out in cap_cmim w=115.5u l=115.5u
cwout out 0 100f
cload out 0 200f

.control
set wr_vecnames
set wr_singlescale
op
let replica_vds = v(xcore.ig) - v(vb)
let gate_line = v(xcore.vg)
let feed_headroom = {vdd_value} - v(xcore.ig)
let va_rest = 1000 * abs(v(out) - v(vb))
let ig_level = v(xcore.ig)
let iref_level = v(iref)
print replica_vds gate_line feed_headroom va_rest ig_level iref_level
ac dec 20 0.01 100k
wrdata {data} vm(out) vm(insrc)
.endc
.end
"""

# The drawn core is extracted flat, so the splitter alone always comes from its schematic.
SPLITTER_DECK = """* splitter code currents, IG held at each code's operating voltage
.include {header}
.include {root}/cells/hpf_splitter.spice
.option gmin=1e-15

vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vlow low 0 0
{copies}

.control
op
{lets}
print {names}
.endc
.end
"""


def typical_header(text):
    text = re.sub(r"\bmos_(tt|ss|ff|sf|fs)", "mos_tt", text)
    text = re.sub(r"\bres_(typ|bcs|wcs)", "res_typ", text)
    text = re.sub(r"\bcap_(typ|bcs|wcs)", "cap_typ", text)
    text = re.sub(r"\bhbt_(typ|bcs|wcs)", "hbt_typ", text)
    text = re.sub(r"\bdio_(tt|ss|ff)", "dio_tt", text)
    text = re.sub(r"(?m)^\.temp .*$", ".temp 27", text)
    text = re.sub(r"(?m)^\.param vdd=.*$", ".param vdd=1.2", text)
    for needed in ("mos_tt", ".temp 27", ".param vdd=1.2"):
        if needed not in text:
            raise MeasureError(f"typical header lacks '{needed}'")
    return text


def printed(text, source, names):
    values = {}
    for name in names:
        found = re.search(rf"(?m)^{name} = (\S+)", text)
        if not found:
            raise MeasureError(f"{source} has no {name}")
        values[name] = float(found[1])
    return values


def run_deck(deck):
    log = deck.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600)
    log.write_text(done.stdout + done.stderr)
    # ngspice writes most of its errors to stderr, so both streams are searched.
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small", done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed on {deck.name}, see {log}")
    return done, log


def simulate(folder, tag, header, netlist, code, vdd, restore=True):
    levels = CODES[code]
    branches = "\n".join(
        f"vbr{k} br{k}src 0 {'{vdd}' if on else 0}\nrbr{k} br{k}src br{k} 1k"
        for k, on in zip(range(1, 5), levels))
    data = folder / f"ac_{tag}_code{code}.txt"
    deck = folder / f"ac_{tag}_code{code}.sp"
    # The restore comparator is on unless restore is False, when its enable is low.
    fre, fre_n = ("{vdd}", 0) if restore else (0, "{vdd}")
    deck.write_text(DECK.format(code=code, header=header, netlist=netlist, root=ROOT,
                                branches=branches, data=data, vdd_value=vdd, fre=fre,
                                fre_n=fre_n))
    data.unlink(missing_ok=True)
    done, log = run_deck(deck)
    prints = printed(done.stdout, log.name,
                     ("replica_vds", "gate_line", "feed_headroom", "va_rest", "ig_level", "iref_level"))
    table = wrdata.read(data, ["frequency", "vm(out)", "vm(insrc)"])
    gain = table["vm(out)"] / table["vm(insrc)"]
    fc = corner_frequency(table["frequency"], gain)
    passband = 20 * math.log10(gain_at(table["frequency"], gain, 10 * fc))
    return fc, passband, prints


def code_currents(folder, header, ig_levels):
    """Mirror current into IG for each code, in nA, with IG held by a source."""
    copies, lets, names = [], [], []
    for code, level in enumerate(ig_levels):
        gates = " ".join("en" if on else "low" for on in CODES[code])
        copies.append(f"iref{code} 0 iref{code} 10n\n"
                      f"vig{code} ig{code} 0 {level:.6g}\n"
                      f"xsplit{code} vdd 0 iref{code} en {gates} ig{code} vn{code} vp{code} "
                      f"vpc{code} vnb{code} vnbc{code} hpf_splitter")
        lets.append(f"let code{code}_current = 1e9 * i(vig{code})")
        names.append(f"code{code}_current")
    deck = folder / "splitter_codes.sp"
    deck.write_text(SPLITTER_DECK.format(header=header, root=ROOT, copies="\n".join(copies),
                                         lets="\n".join(lets), names=" ".join(names)))
    done, log = run_deck(deck)
    values = printed(done.stdout, log.name, names)
    return [values[name] for name in names]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_path = Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    fc, passband, prints = {}, {}, {}
    for code in range(5):
        fc[code], passband[code], prints[code] = simulate(folder, "corner", header_path, netlist, code, vdd)

    _, _, restore_off = simulate(folder, "restore_off", header_path, netlist, 0, vdd, restore=False)

    typical = folder / "header_typical.spice"
    typical.write_text(typical_header(header_path.read_text()))
    fc_mid_typ, _, _ = simulate(folder, "typical", typical, netlist, MIDDLE, 1.2)
    currents = code_currents(folder, header_path, [prints[code]["ig_level"] for code in range(5)])

    for code in range(5):
        print(f"fc_code{code}_hz = {fc[code]:.6g}")
    print(f"fc_ratio = {fc[4] / fc[0]:.6g}")
    print(f"fc_mid_vs_typ = {fc[MIDDLE] / fc_mid_typ:.6g}")
    _, worst_passband = worst({f"code{code}": passband[code] for code in range(5)}, "min")
    print(f"passband_db = {worst_passband:.6g}")
    errors = {f"code{code}": 100 * abs(fc[code] / NOMINAL_HZ[code] - 1) for code in range(5)}
    _, worst_error = worst(errors, "max")
    print(f"fc_error_pct = {worst_error:.6g}")
    _, step = worst({f"step{code}": fc[code + 1] / fc[code] for code in range(4)}, "min")
    print(f"fc_step_min = {step:.6g}")
    print(f"replica_vds_lowest_v = {prints[0]['replica_vds']:.6g}")
    print(f"gate_line_highest_v = {prints[4]['gate_line']:.6g}")
    print(f"feed_headroom_highest_v = {prints[4]['feed_headroom']:.6g}")
    print(f"va_rest_mv = {prints[0]['va_rest']:.6g}")
    print(f"va_rest_fr_low_mv = {restore_off['va_rest']:.6g}")
    print(f"v_iref_mv = {1000 * prints[0]['iref_level']:.6g}")
    for code in range(5):
        print(f"i_code{code}_na = {currents[code]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"ac bench: {error}", file=sys.stderr)
        sys.exit(1)
