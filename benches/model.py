#!/usr/bin/env python3
# model bench: Verilog-A model parameters from block runs, and its f_c against the transistors
import math
import re
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ac import CODES, MIDDLE, printed, run_deck, simulate  # noqa: E402
from measure import MeasureError, wrdata  # noqa: E402
from measure import fit as fits  # noqa: E402
from measure.fc import corner_frequency  # noqa: E402

SOURCE = ROOT / "veriloga" / "hpf.va"
TOP_CELL = ROOT / "cells" / "hpf.spice"
MODEL_NAME = "hpfmod"
DELTA = 5e-3
CIN_SIZE = "w=115.5u l=115.5u"
C_LOAD = 200e-15
I_ZERO = 1e-9
VB_REST = 0.35
TRIANGLE_SWING = 0.2
TRIANGLE_RATE = 20.0

# The middle code stays out of the K law, so the model row judges it as an unseen point.
FIT_CODES = [code for code in range(len(CODES)) if code != MIDDLE]

CARD = ["cin", "c_load", "c_wire", "c_vb", "i_base", "i_br1", "i_br2", "i_br3", "i_br4",
        "k_ratio", "k_power", "i_moderate", "n", "vg0", "i_zero", "servo_offset", "servo_tau",
        "i_sink_run", "i_sink_boost", "i_sink_bias", "g_boost", "i_leak"]
# Until the comparator's cell exists the card leaves these out, and hpf.va's defaults hold.
RESTORE_CARD = ["trip_pos", "trip_neg", "hysteresis"]

CORE_DECK = """* model bench: extracted core at rest at the lowest code, and the servo at the middle code
.include {header}
.include {netlist}
.option method=gear reltol=1e-4 gmin=1e-15

vdd vdd 0 {{vdd}}
iref 0 iref 10n
ciref iref 0 1p
vvcm vcmsrc 0 dc 0.35 ac 1
rvcm vcmsrc vcm 10k
ven ensrc 0 {{vdd}}
ren ensrc en 1k
{branches}
vlow lowsrc 0 0
rlow lowsrc low 1k
vin insrc 0 0.35
rin insrc in 1k

xcore vdd 0 iref en br1 br2 br3 br4 vcm out vb vb vnb hpf_core
xboost out vb low low vnb 0 hpf_boost
xcin out in cap_cmim {cin_size}
cwout out 0 {wire_top:.6g}
cload out 0 200f

.control
set wr_vecnames
set wr_singlescale
op
let rest_lowest = v(out) - v(vb)
print rest_lowest
{middle}
op
let vb_middle = v(vb)
let vcm_middle = v(vcm)
print vb_middle vcm_middle
ac dec 10 1k 1meg
let response = v(vb) / v(vcm)
let response_real = real(response)
let response_imag = imag(response)
wrdata {data} response_real response_imag
.endc
.end
"""

# Each code has two splitter and pseudo-resistor pairs, one for each sign of V_A - V_B.
BLOCK_DECK = """* model bench: splitter into the replica, stack, boost switch, sinks and input cap
.include {header}
.include {netlist}
.include {root}/cells/hpf_splitter.spice
.include {root}/cells/hpf_pseudores.spice
.include {root}/cells/hpf_follower.spice
.option method=gear reltol=1e-4 gmin=1e-15

vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vlow low 0 0
vvb vb 0 {vb}
{pairs}

* boost switch, BOOST high
vswaabove swaabove 0 {va_above}
xswabove swaabove vb en low {vnb} 0 hpf_boost
vswabelow swabelow 0 {va_below}
xswbelow swabelow vb en low {vnb} 0 hpf_boost

* sinks on VB: follower off, boost sink alone and with BOOST_BIAS
vfol folvb 0 {vb}
xfol vdd 0 low folvb {vnb} en hpf_follower
vsinkb sinkb 0 {vb}
xsink vb sinkb en low {vnb} 0 hpf_boost
vbiasb biasb 0 {vb}
xbias vb biasb en en {vnb} 0 hpf_boost

* input cap at the operating point of VA and IN
vtop top 0 dc {vb} ac 1
vbottom bottom 0 {vb}
xcin top bottom cap_cmim {cin_size}

.control
op
{lets}
let sink_run = -i(vfol)
let sink_boost = -i(vsinkb)
let sink_bias = -i(vbiasb)
let switch_above = -i(vswaabove)
let switch_below = -i(vswabelow)
print {names} sink_run sink_boost sink_bias switch_above switch_below
ac lin 1 1k 1k
let cin_farad = imag(-i(vtop)) / (2 * pi * 1000)
print cin_farad
.endc
.end
"""

BLOCK_PAIR = """
* code {code}, V_A - V_B {sign} delta
iref{tag} 0 iref{tag} 10n
xsplit{tag} vdd 0 iref{tag} en {gates} igs{tag} vn{tag} vp{tag} vpc{tag} vnb{tag} vnbc{tag} hpf_splitter
vcode{tag} igs{tag} ig{tag} 0
va{tag} va{tag} 0 {va}
xres{tag} va{tag} vb ig{tag} vg{tag} vdd 0 vnb{tag} en hpf_pseudores"""

MODEL_DECK = """* model bench: Verilog-A model, code {code}
.include {header}
.include {card}
.option method=gear reltol=1e-4

vdd vdd 0 {{vdd}}
vvcm vcmsrc 0 0.35
rvcm vcmsrc vcm 10k
ven ensrc 0 {{vdd}}
ren ensrc en 1k
{branches}
vboost boostsrc 0 0
rboost boostsrc boost 1k
vbias biassrc 0 0
rbias biassrc boostbias 1k
vfr fr 0 0
vin insrc 0 dc 0.35 ac 1
rin insrc in 1k

nhpf in out vb vcm en boost boostbias br1 br2 br3 br4 fr outw vdd 0 {model}

.control
pre_osdi {osdi}
set wr_vecnames
set wr_singlescale
ac dec 20 0.01 100k
wrdata {data} vm(out) vm(insrc)
.endc
.end
"""


# VA runs a triangle of 200 mV either side of VB at 20 mV/ms, slow enough that the
# comparator's delay moves a trip by well under a millivolt.
RESTORE_DECK = """* model bench: restore comparator on a slow triangle of VA about VB
.include {header}
.include {netlist}
.option method=gear reltol=1e-4 gmin=1e-15

vdd vdd 0 {{vdd}}
vfre fre 0 {{vdd}}
vfren fren 0 0
vvb vb 0 {vb}
va va 0 pwl(0 {vb} {quarter} {top} {three_quarters} {bottom} {stop} {vb})

* VNB from a diode-connected finger fed 10 nA
inb 0 vnb 10n
xdiode vnb vnb 0 0 sg13_lv_nmos w=1u l=1u ng=1

xrestore vdd 0 va vb vnb fre fren outw hpf_restore

.control
set wr_vecnames
set wr_singlescale
tran {step} {stop} 0 {step}
linearize
wrdata {data} v(va) v(outw)
.endc
.end
"""


def branch_sources(code):
    return "\n".join(f"vbr{k} br{k}src 0 {'{vdd}' if on else 0}\nrbr{k} br{k}src br{k} 1k"
                     for k, on in zip(range(1, 5), CODES[code]))


def core_points(folder, header, netlist, vdd, wire_top):
    middle = "\n".join(f"alter vbr{k} = {vdd if on else 0}" for k, on in zip(range(1, 5), CODES[MIDDLE]))
    data = folder / "model_servo.txt"
    deck = folder / "model_core.sp"
    deck.write_text(CORE_DECK.format(header=header, netlist=netlist, branches=branch_sources(0),
                                     cin_size=CIN_SIZE, wire_top=wire_top, middle=middle, data=data))
    data.unlink(missing_ok=True)
    done, log = run_deck(deck)
    values = printed(done.stdout, log.name, ("rest_lowest", "vb_middle", "vcm_middle"))
    table = wrdata.read(data, ["frequency", "response_real", "response_imag"])
    return values, table


def block_runs(folder, header, netlist, vb):
    pairs, lets, names = [], [], []
    for code, levels in enumerate(CODES):
        gates = " ".join("en" if on else "low" for on in levels)
        for side, va in (("above", vb + DELTA), ("below", vb - DELTA)):
            tag = f"{code}{side}"
            pairs.append(BLOCK_PAIR.format(code=code, sign="+" if side == "above" else "-", tag=tag,
                                           gates=gates, va=f"{va:.6g}"))
            lets += [f"let code_{tag} = i(vcode{tag})", f"let stack_{tag} = -i(va{tag})",
                     f"let gate_{tag} = v(vg{tag})"]
            names += [f"code_{tag}", f"stack_{tag}", f"gate_{tag}"]
    deck = folder / "model_blocks.sp"
    deck.write_text(BLOCK_DECK.format(header=header, netlist=netlist, root=ROOT, vb=f"{vb:.6g}",
                                      va_above=f"{vb + DELTA:.6g}", va_below=f"{vb - DELTA:.6g}",
                                      vnb=f"vnb{MIDDLE}above", cin_size=CIN_SIZE,
                                      pairs="\n".join(pairs), lets="\n".join(lets),
                                      names=" ".join(names)))
    done, log = run_deck(deck)
    names += ["sink_run", "sink_boost", "sink_bias", "switch_above", "switch_below", "cin_farad"]
    return printed(done.stdout, log.name, names)


def restore_trips(folder, header, netlist, vdd):
    """Trips and releases of the restore comparator, VA - VB in volts."""
    quarter = TRIANGLE_SWING / TRIANGLE_RATE
    data = folder / "model_restore.txt"
    deck = folder / "model_restore.sp"
    deck.write_text(RESTORE_DECK.format(
        header=header, netlist=netlist, vb=VB_REST, quarter=f"{quarter:.6g}",
        top=VB_REST + TRIANGLE_SWING, three_quarters=f"{3 * quarter:.6g}",
        bottom=VB_REST - TRIANGLE_SWING, stop=f"{4 * quarter:.6g}", step="5u", data=data))
    data.unlink(missing_ok=True)
    run_deck(deck)
    table = wrdata.read(data, ["time", "v(va)", "v(outw)"])
    return fits.window_trips(table["time"], table["v(va)"] - VB_REST, table["v(outw)"], vdd / 2)


def wiring(netlist):
    """Wiring on OUT: the drawn core's, from the netlist, and the top cell's wire load."""
    core = fits.wiring_capacitance(Path(netlist).read_text(), "hpf_core", "VA")
    top = fits.wiring_capacitance(TOP_CELL.read_text(), "hpf", "OUT")
    return core, top


def fit(folder, header, netlist, vdd, temp):
    """Model parameters at one corner, from the extracted core and the block schematics.

    K is a law of the code current fitted at every code but the middle one. Beside the
    card's parameters the result holds each code's current, its K from the block runs and
    from the law, the wiring on OUT, the servo's corner and, with the comparator's cell,
    its releases.
    """
    folder = Path(folder)
    ut = fits.thermal_voltage(temp)
    wire_core, wire_top = wiring(netlist)

    # extracted core: rest offset, VB and the servo's response
    core, servo = core_points(folder, header, netlist, vdd, wire_top)
    vb = core["vb_middle"]

    # blocks at the middle code's VB
    blocks = block_runs(folder, header, netlist, vb)
    codes = range(len(CODES))
    totals = [0.5 * (blocks[f"code_{k}above"] + blocks[f"code_{k}below"]) for k in codes]
    branches = fits.branch_currents(totals)
    forwards = [fits.forward_current(blocks[f"stack_{k}above"], blocks[f"stack_{k}below"], DELTA, ut)
                for k in codes]
    ratios = [total / (4 * forward) for total, forward in zip(totals, forwards)]
    gates = [blocks[f"gate_{k}above"] for k in codes]

    # K law
    # K rises slowly with the code current over the low codes and faster at the top, where
    # the replica's fingers near moderate inversion. A power of the current follows the
    # first, and exp(I / i_moderate), the first-order term of the EKV factor
    # (1 + sqrt(1 + 4 I / i_moderate)) / 2, the second.
    k_ratio, k_power, i_moderate = fits.k_law([totals[k] for k in FIT_CODES],
                                              [ratios[k] for k in FIT_CODES], I_ZERO)
    laws = [fits.k_from_law(total, k_ratio, k_power, i_moderate, I_ZERO) for total in totals]

    # slope factor, and vg0 as the gate voltage at which one stack device, source on VSS,
    # carries i_zero
    n, _ = fits.slope_factor([totals[k] for k in FIT_CODES], [gates[k] for k in FIT_CODES], ut)
    vg0 = float(np.mean([gates[k] - n * (vb + ut * math.log(totals[k] / (laws[k] * I_ZERO)))
                         for k in FIT_CODES]))

    # servo, and VB's pole from the follower's source transconductance
    tau, lag, servo_corner = fits.servo_response(servo["frequency"], servo["response_real"],
                                                 servo["response_imag"])
    follower = blocks["sink_run"] - totals[MIDDLE]
    if follower <= 0:
        raise MeasureError(f"follower sink {blocks['sink_run']:g} A is below the code current")

    params = {
        "cin": blocks["cin_farad"], "c_load": C_LOAD, "c_wire": wire_core + wire_top,
        "c_vb": lag * follower / ut,
        "i_base": branches[0], "i_br1": branches[1], "i_br2": branches[2],
        "i_br3": branches[3], "i_br4": branches[4],
        "k_ratio": k_ratio, "k_power": k_power, "i_moderate": i_moderate,
        "n": n, "vg0": vg0, "i_zero": I_ZERO,
        "servo_offset": vb - core["vcm_middle"], "servo_tau": tau,
        "i_sink_run": blocks["sink_run"],
        "i_sink_boost": blocks["sink_run"] + blocks["sink_boost"],
        "i_sink_bias": blocks["sink_run"] + blocks["sink_bias"],
        "g_boost": fits.conductance(blocks["switch_above"], blocks["switch_below"], DELTA),
        "i_leak": fits.leak_current(forwards[0], core["rest_lowest"], ut),
        "servo_corner_hz": servo_corner, "c_wire_core": wire_core, "c_wire_top": wire_top,
    }

    # restore comparator
    trips = restore_trips(folder, header, netlist, vdd)
    params.update(trips)
    params["hysteresis"] = 0.5 * (trips["trip_pos"] - trips["release_pos"]
                                  + trips["release_neg"] - trips["trip_neg"])

    for k in codes:
        params[f"i_code{k}"] = totals[k]
        params[f"k_ratio_code{k}"] = ratios[k]
        params[f"k_law_code{k}"] = laws[k]
    for name, value in params.items():
        if not math.isfinite(value):
            raise MeasureError(f"fitted {name} is not finite")
    return params


def write_model_card(params, path, corner=""):
    missing = [name for name in CARD if name not in params]
    if missing:
        raise MeasureError(f"model card lacks {', '.join(missing)}")
    trips = [name for name in RESTORE_CARD if name in params]
    if trips and len(trips) < len(RESTORE_CARD):
        raise MeasureError(f"model card has {', '.join(trips)} but not all of {', '.join(RESTORE_CARD)}")
    lines = [f"* hpf_model parameters{' at ' + corner if corner else ''}, written by benches/model.py"]
    if not trips:
        lines.append("* restore trips: hpf.va's defaults, no comparator cell to measure")
    lines.append(f".model {MODEL_NAME} hpf_model")
    lines += [f"+ {name}={params[name]:.8g}" for name in CARD]
    lines += [f"+ {name}={params[name]:.8g}" for name in RESTORE_CARD if name in params]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    target = Path(folder) / "hpf.osdi"
    target.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True,
                          text=True, timeout=300)
    (Path(folder) / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.exists():
        raise MeasureError(f"openvaf failed on {SOURCE.name}: {done.stderr.strip()[-400:]}")
    return target


def model_fc(folder, header, card, osdi, code):
    data = folder / f"model_code{code}.txt"
    deck = folder / f"model_code{code}.sp"
    deck.write_text(MODEL_DECK.format(code=code, header=header, card=card, branches=branch_sources(code),
                                      model=MODEL_NAME, osdi=osdi, data=data))
    data.unlink(missing_ok=True)
    done, log = run_deck(deck)
    # ngspice runs on the default of a card parameter that the model lacks, with a warning
    if re.search(r"(?i)unrecognized parameter", done.stdout + done.stderr):
        raise MeasureError(f"the card has a parameter that hpf_model lacks, see {log}")
    table = wrdata.read(data, ["frequency", "vm(out)", "vm(insrc)"])
    return corner_frequency(table["frequency"], table["vm(out)"] / table["vm(insrc)"])


def error_pct(model, transistor):
    if not (model > 0 and transistor > 0):
        raise MeasureError(f"f_c {model:g} (model) or {transistor:g} (transistors) is not positive")
    return 100 * abs(model / transistor - 1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    codes = range(len(CODES))

    # fit and card
    params = fit(folder, header, netlist, vdd, temp)
    card = folder / "hpf_model.params"
    write_model_card(params, card, corner)

    # every code, model and transistors
    osdi = compile_model(folder)
    fc_models = [model_fc(folder, header, card, osdi, code) for code in codes]
    fc_transistors = [simulate(folder, "transistor", header, netlist, code, vdd)[0] for code in codes]
    ratio_model = fc_models[-1] / fc_models[0]
    ratio_transistor = fc_transistors[-1] / fc_transistors[0]

    print(f"fc_error_pct = {error_pct(fc_models[MIDDLE], fc_transistors[MIDDLE]):.6g}")
    for code in codes:
        print(f"fc_error_code{code}_pct = {error_pct(fc_models[code], fc_transistors[code]):.6g}")
    print(f"fc_ratio_error_pct = {error_pct(ratio_model, ratio_transistor):.6g}")
    print(f"fc_model_hz = {fc_models[MIDDLE]:.6g}")
    print(f"fc_transistor_hz = {fc_transistors[MIDDLE]:.6g}")
    for code in codes:
        print(f"fc_model_code{code}_hz = {fc_models[code]:.6g}")
        print(f"fc_transistor_code{code}_hz = {fc_transistors[code]:.6g}")
    print(f"fc_ratio_model = {ratio_model:.6g}")
    print(f"fc_ratio_transistor = {ratio_transistor:.6g}")

    # fitted card
    print(f"k_ratio = {params['k_ratio']:.6g}")
    print(f"k_power = {params['k_power']:.6g}")
    print(f"i_moderate_ua = {1e6 * params['i_moderate']:.6g}")
    for code in codes:
        print(f"k_code{code} = {params[f'k_ratio_code{code}']:.6g}")
        print(f"k_law_code{code} = {params[f'k_law_code{code}']:.6g}")
    print(f"slope_factor = {params['n']:.6g}")
    print(f"vg0_mv = {1e3 * params['vg0']:.6g}")
    for code in codes:
        print(f"i_code{code}_na = {1e9 * params[f'i_code{code}']:.6g}")
    print(f"cin_pf = {1e12 * params['cin']:.6g}")
    print(f"c_wire_ff = {1e15 * params['c_wire']:.6g}")
    print(f"c_wire_core_ff = {1e15 * params['c_wire_core']:.6g}")
    print(f"c_wire_top_ff = {1e15 * params['c_wire_top']:.6g}")
    print(f"servo_offset_mv = {1e3 * params['servo_offset']:.6g}")
    print(f"servo_tau_us = {1e6 * params['servo_tau']:.6g}")
    print(f"servo_corner_khz = {1e-3 * params['servo_corner_hz']:.6g}")
    print(f"c_vb_pf = {1e12 * params['c_vb']:.6g}")
    print(f"g_boost_us = {1e6 * params['g_boost']:.6g}")
    print(f"i_sink_run_na = {1e9 * params['i_sink_run']:.6g}")
    print(f"i_sink_boost_na = {1e9 * params['i_sink_boost']:.6g}")
    print(f"i_sink_bias_na = {1e9 * params['i_sink_bias']:.6g}")
    print(f"i_leak_pa = {1e12 * params['i_leak']:.6g}")
    for name in ("trip_pos", "release_pos", "trip_neg", "release_neg", "hysteresis"):
        if name in params:
            print(f"{name}_mv = {1e3 * params[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
