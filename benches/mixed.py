#!/usr/bin/env python3
# mixed-signal bench: the sequencer RTL in Icarus through d_cosim, driving the Verilog-A model
import argparse
import concurrent.futures
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, wrdata  # noqa: E402
from measure.fc import worst  # noqa: E402
from measure.settle import record, settle_time  # noqa: E402

PERIOD = 1e-6
EN_RISE = 10e-6
STOP = 140e-6
STEP = 5e-9
VCM = 0.35
VA_OFFSET = 0.2
VA_BAND = 2e-3
VB_BAND = 15e-3
HOLD = 30e-6
SETTLE_HOLD = 20e-6
EDGE_TOLERANCE = 0.05
OUTPUTS = ["boost", "bias", "br1", "br2", "br3", "br4", "ready"]
COLUMNS = (["time", "v(en)", "v(clk)"] + [f"v({name})" for name in OUTPUTS]
           + ["v(out)", "v(vb)", "v(outw)", "v(clkreq)"])

# One wake-up per code with VA 200 mV above VB, and the lowest code from below as well
RUNS = [(code, VA_OFFSET) for code in range(5)] + [(0, -VA_OFFSET)]

# Fast restore: after a wake-up at the lowest code, IN steps up 300 mV and later back down
ELECTRODE_STEP = 0.3
STEP_RISE = 100e-9
# The first step comes where a wake-up run ends, so the record up to it is judged as one.
FIRST_STEP = STOP
RESTORE_WITHIN = 150e-6
RESTORE_HOLD = 50e-6
PULL_CYCLES = 32
RESTORE_CYCLES = 64
# With FR low we only need to see that no restore starts, which takes a few cycles.
QUIET_GAP = 60e-6
RESTORE_RUNS = [1, 0]

DECK = """* mixed-signal bench, {title}
.include {card}
.temp {temp}
.param vdd={vdd}
.option method=gear reltol=1e-4 abstol=1e-14

* supply and reference
vdd vdd 0 {{vdd}}
vvcm vcmsrc 0 {vcm}
rvcm vcmsrc vcm 10k

* EN, clock and code, through source resistance
ven ensrc 0 pwl(0 0 {en_rise} 0 {en_rise_end} {{vdd}})
ren ensrc en 1k
cen en 0 20f
vclk clksrc 0 pulse(0 {{vdd}} {half_period} 2n 2n {high_time} {period})
rclk clksrc clk 1k
cclk clk 0 20f
{ctrl_sources}
vfr frsrc 0 {fr_level}
rfr frsrc fr 1k
cfr fr 0 20f

* sequencer RTL
* The clock runs freely. clk_req only goes to a load, for the record.
aadc [outw fr ctrl2 ctrl1 ctrl0 en clk] [d_outw d_fr d_ctrl2 d_ctrl1 d_ctrl0 d_en d_clk] bridge_in
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}
asequencer [d_outw d_fr d_ctrl2 d_ctrl1 d_ctrl0 d_en d_clk]
+ [d_clkreq d_ready d_br4 d_br3 d_br2 d_br1 d_bias d_boost] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}"]
adac [d_clkreq d_ready d_br4 d_br3 d_br2 d_br1 d_bias d_boost]
+ [clkreq_drive ready_drive br4_drive br3_drive br2_drive br1_drive bias_drive boost_drive] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=2n t_fall=2n
{output_loads}
rclkreq clkreq_drive clkreq 4k
cclkreq clkreq 0 20f

* filter model, VA set off during power-down, input through 1 kOhm
vin insrc 0 {source}
rin insrc in 1k
n1 in out vb vcm en boost bias br1 br2 br3 br4 fr outw vdd 0 hpfmod
* The card holds the 200 fF load. An .ic on VB would hold it off VCM through the operating
* point and wind the servo's integrator up to a rail.
.ic v(out)={va_start}

* wrdata prints time to nine digits, so the short steps at an edge can repeat a time.
* We linearize onto the print step before writing.
.control
pre_osdi {osdi}
set wr_vecnames
set wr_singlescale
tran {step} {stop} 0 50n
linearize
wrdata {data} {vectors}
.endc
.end
"""


def thermometer(code):
    return [int(code >= 1), int(code >= 2), int(code >= 3), int(code >= 4)]


def step_source(steps):
    """PWL for IN: VCM, then each (time, size) step with a 100 ns ramp."""
    points = [(0.0, VCM)]
    level = VCM
    for start, size in steps:
        points += [(start, level), (start + STEP_RISE, level + size)]
        level += size
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def deck_text(code, offset, card, osdi, vvp, data, vdd, temp, fr=0, steps=(), stop=STOP):
    bits = [(code >> k) & 1 for k in range(3)]
    ctrl_sources = "\n".join(
        f"vctrl{k} ctrl{k}src 0 {'{vdd}' if bit else 0}\nrctrl{k} ctrl{k}src ctrl{k} 1k\n"
        f"cctrl{k} ctrl{k} 0 20f"
        for k, bit in enumerate(bits))
    # Each model pin is a gate, loaded as 20 fF behind 4 kOhm of driver and wire.
    output_loads = "\n".join(
        f"r{name} {name}_drive {name} 4k\nc{name} {name} 0 20f" for name in OUTPUTS)
    vectors = " ".join(COLUMNS[1:])
    title = f"code {code}, VA {1000 * offset:+.0f} mV at EN"
    if steps:
        title += f", FR {'high' if fr else 'low'}, " + ", ".join(
            f"{1000 * size:+.0f} mV step at {1e6 * start:g} us" for start, size in steps)
    return DECK.format(
        title=title, card=card, temp=temp, vdd=vdd, vcm=VCM,
        en_rise=EN_RISE, en_rise_end=EN_RISE + 2e-9, half_period=PERIOD / 2,
        high_time=PERIOD / 2 - 2e-9, period=PERIOD, ctrl_sources=ctrl_sources,
        fr_level="{vdd}" if fr else 0, vvp=vvp, output_loads=output_loads,
        source=step_source(steps) if steps else VCM, va_start=VCM + offset, osdi=osdi,
        step=STEP, stop=stop, data=data, vectors=vectors)


# Measurements

def crossings(time, signal, level, direction):
    """Times where signal passes level, rising for direction +1, falling for -1."""
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, not {direction}")
    time, signal = record(time, signal)
    above = signal > level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return list(t0 + (level - v0) / (v1 - v0) * (t1 - t0))


def worst_error(time, error, start, stop):
    """Largest abs(error) from start to stop, ends interpolated."""
    time, error = record(time, error)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"window {start:g} to {stop:g} s is not inside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    values = np.concatenate(([np.interp(start, time, error), np.interp(stop, time, error)],
                             error[inside]))
    return float(np.max(np.abs(values)))


def judge(table, code, offset, vdd):
    """Failed checks and figures of one wake-up."""
    failures = []
    time = table["time"]
    level = vdd / 2

    def check(ok, message):
        if not ok:
            failures.append(f"code {code}, VA {1000 * offset:+.0f} mV: {message}")
        return ok

    def at(name, t):
        return float(np.interp(t, time, table[f"v({name})"]))

    # Clock edge that starts cycle 0
    en_rise = crossings(time, table["v(en)"], level, 1)
    if not check(len(en_rise) == 1, f"EN rises {len(en_rise)} times"):
        return failures, {}
    clock = [t for t in crossings(time, table["v(clk)"], level, 1) if t > en_rise[0]]
    if not check(len(clock) > 100, f"only {len(clock)} clock edges after EN"):
        return failures, {}
    cycle0 = clock[0]

    def cycle(t):
        return (t - cycle0) / PERIOD

    # Power-down
    before = en_rise[0] - PERIOD
    for name in OUTPUTS:
        check(at(name, before) < 0.1 * vdd, f"{name} at {at(name, before):.3f} V before EN")

    # Edges of each output
    edges = {}
    for name in OUTPUTS:
        signal = table[f"v({name})"]
        edges[name] = (crossings(time, signal, level, 1), crossings(time, signal, level, -1))

    def single(name, direction, want_cycle):
        found = edges[name][0 if direction > 0 else 1]
        kind = "rise" if direction > 0 else "fall"
        if not check(len(found) == 1, f"{name} has {len(found)} {kind}s"):
            return None
        got = cycle(found[0])
        check(abs(got - want_cycle) <= EDGE_TOLERANCE,
              f"{name} {kind} at cycle {got:.3f}, want {want_cycle}")
        return got

    boost_rise = single("boost", 1, 0)
    boost_fall = single("boost", -1, 64)
    bias_rise = single("bias", 1, 32)
    bias_fall = single("bias", -1, 64)
    ready_rise = single("ready", 1, 96)
    check(not edges["ready"][1], "READY falls")

    # Branch enables: all on in boost, then the code
    wanted = thermometer(code)
    for k, on in enumerate(wanted, start=1):
        name = f"br{k}"
        single(name, 1, 0)
        if on:
            check(not edges[name][1], f"{name} falls although the code keeps it on")
        else:
            single(name, -1, 64)
        for sample in (0.5, 31.5, 63.5):
            check(at(name, cycle0 + sample * PERIOD) > 0.9 * vdd, f"{name} low at cycle {sample}")
        for sample in (64.5, 95.5, 96.5, cycle(time[-1]) - 0.5):
            high = at(name, cycle0 + sample * PERIOD) > 0.9 * vdd
            low = at(name, cycle0 + sample * PERIOD) < 0.1 * vdd
            check(high if on else low, f"{name} {'low' if on else 'high'} at cycle {sample:.1f}")

    figures = {}
    if boost_rise is not None and boost_fall is not None:
        figures["boost_us"] = (boost_fall - boost_rise) * PERIOD * 1e6
    if bias_rise is not None and bias_fall is not None:
        figures["bias_us"] = (bias_fall - bias_rise) * PERIOD * 1e6
    if ready_rise is not None:
        figures["ready_cycle"] = ready_rise

    # VA back at VB from READY on, VB at VCM
    if ready_rise is not None:
        start = cycle0 + ready_rise * PERIOD
        stop = start + HOLD
        if not check(stop <= time[-1], f"record ends {1e6 * (time[-1] - start):.1f} us after READY"):
            stop = time[-1]
        error = table["v(out)"] - table["v(vb)"]
        va_error = worst_error(time, error, start, stop)
        vb_error = worst_error(time, table["v(vb)"] - VCM, start, stop)
        check(va_error <= VA_BAND, f"abs(VA - VB) reaches {1e3 * va_error:.3f} mV after READY")
        check(vb_error <= VB_BAND, f"VB strays {1e3 * vb_error:.2f} mV from VCM after READY")
        figures["va_error_mv"] = 1e3 * va_error
        figures["vb_error_mv"] = 1e3 * vb_error

    # Wake-up time from EN, as the wakeup bench measures it on the transistors
    try:
        figures["settle_us"] = 1e6 * settle_time(time, table["v(out)"] - table["v(vb)"], VA_BAND,
                                                 start=en_rise[0], hold=SETTLE_HOLD)
    except MeasureError as error:
        check(False, f"VA never settles within 2 mV of VB: {error}")

    return failures, figures


def restore_schedule(fr):
    """Electrode steps as (time, size) and the stop time of a restore run."""
    gap = RESTORE_WITHIN + RESTORE_HOLD if fr else QUIET_GAP
    steps = [(FIRST_STEP, ELECTRODE_STEP), (FIRST_STEP + gap, -ELECTRODE_STEP)]
    return steps, FIRST_STEP + 2 * gap + PERIOD, gap


def judge_restore(table, fr, vdd):
    """Failed checks and figures of a wake-up at the lowest code and the electrode steps after it."""
    steps, _, gap = restore_schedule(fr)
    time = table["time"]
    level = vdd / 2

    # wake-up, as in the wake-up runs
    early = time <= FIRST_STEP
    failures, _ = judge({name: values[early] for name, values in table.items()}, 0, VA_OFFSET, vdd)
    failures = [f"FR {'high' if fr else 'low'}, {message}" for message in failures]
    figures = {}

    en_rise = crossings(time, table["v(en)"], level, 1)
    clock = [t for t in crossings(time, table["v(clk)"], level, 1) if en_rise and t > en_rise[0]]
    if len(en_rise) != 1 or not clock:
        failures.append(f"FR {'high' if fr else 'low'}: no wake-up to time the steps from")
        return failures, figures
    cycle0 = clock[0]

    def at(name, t):
        return float(np.interp(t, time, table[f"v({name})"]))

    if not fr and float(np.max(table["v(outw)"])) > 0.1 * vdd:
        failures.append("FR low: OUTW rises")

    edges = {}
    for name in OUTPUTS + ["outw", "clkreq"]:
        signal = table[f"v({name})"]
        edges[name] = (crossings(time, signal, level, 1), crossings(time, signal, level, -1))

    for start, size in steps:
        sign = "plus" if size > 0 else "minus"
        end = start + gap
        prefix = f"FR {'high' if fr else 'low'}, {1000 * size:+.0f} mV step"

        def check(ok, message):
            if not ok:
                failures.append(f"{prefix}: {message}")
            return ok

        def inside(name, direction):
            found = edges[name][0 if direction > 0 else 1]
            return [t for t in found if start < t <= end]

        def cycles(t0, t1):
            return (t1 - t0) / PERIOD

        check(at("clkreq", start - PERIOD) < 0.1 * vdd, "clk_req high before the step")
        check(at("ready", start - PERIOD) > 0.9 * vdd, "READY low before the step")
        for k in range(1, 5):
            check(not inside(f"br{k}", 1) and not inside(f"br{k}", -1), f"br{k} moves")

        if not fr:
            for name in ("boost", "bias", "ready"):
                moves = len(inside(name, 1)) + len(inside(name, -1))
                check(moves == 0, f"{name} has {moves} edges, a restore started with FR low")
            check(at("clkreq", end) < 0.1 * vdd, "clk_req high at the end of the step")
            continue

        # restore slot: BOOST and BOOST_BIAS for the pull, READY low for pull and settle
        found = {(name, direction): inside(name, direction)
                 for name in ("boost", "bias", "ready") for direction in (1, -1)}
        counts = {key: len(value) for key, value in found.items()}
        if not check(all(count == 1 for count in counts.values()),
                     "want one restore, edges " + ", ".join(
                         f"{name} {'rise' if direction > 0 else 'fall'} {count}"
                         for (name, direction), count in counts.items())):
            continue
        pull = found[("boost", 1)][0]
        boost_cycles = cycles(pull, found[("boost", -1)][0])
        ready_cycles = cycles(found[("ready", -1)][0], found[("ready", 1)][0])
        check(abs(boost_cycles - PULL_CYCLES) <= EDGE_TOLERANCE,
              f"BOOST high for {boost_cycles:.3f} cycles, want {PULL_CYCLES}")
        check(abs(cycles(pull, found[("bias", 1)][0])) <= EDGE_TOLERANCE
              and abs(cycles(found[("boost", -1)][0], found[("bias", -1)][0])) <= EDGE_TOLERANCE,
              "BOOST_BIAS does not follow BOOST")
        check(abs(cycles(pull, found[("ready", -1)][0])) <= EDGE_TOLERANCE,
              "READY does not fall with BOOST")
        check(abs(ready_cycles - RESTORE_CYCLES) <= EDGE_TOLERANCE,
              f"READY low for {ready_cycles:.3f} cycles, want {RESTORE_CYCLES}")
        check(abs((pull - cycle0) / PERIOD - round((pull - cycle0) / PERIOD)) <= EDGE_TOLERANCE,
              "restore starts off a clock edge")
        for point in (PULL_CYCLES / 2, (PULL_CYCLES + RESTORE_CYCLES) / 2):
            check(at("clkreq", pull + point * PERIOD) > 0.9 * vdd,
                  f"clk_req low at cycle {point:g} of the restore")
        check(at("clkreq", end) < 0.1 * vdd, "clk_req high at the end of the step")
        check(len(inside("outw", 1)) == 1, f"OUTW rises {len(inside('outw', 1))} times")
        check(at("outw", end) < 0.1 * vdd, "OUTW high at the end of the step")

        # VA back at VB for good, VB at VCM once READY is back
        # The window runs RESTORE_HOLD past the limit, so a return within the limit has
        # stayed in band at least that long.
        window = time <= end
        try:
            settled = settle_time(time[window], table["v(out)"][window] - table["v(vb)"][window],
                                  VA_BAND, start=start)
            check(settled <= RESTORE_WITHIN,
                  f"VA within 2 mV of VB only {1e6 * settled:.1f} us after the step")
        except MeasureError as error:
            check(False, f"VA never settles within 2 mV of VB: {error}")
            settled = None
        vb_error = worst_error(time, table["v(vb)"] - VCM, found[("ready", 1)][0], end)
        check(vb_error <= VB_BAND, f"VB strays {1e3 * vb_error:.2f} mV from VCM after the restore")

        figures[sign] = {"start_us": 1e6 * (pull - start), "boost_cycles": boost_cycles,
                         "ready_low_cycles": ready_cycles, "vb_error_mv": 1e3 * vb_error}
        if settled is not None:
            figures[sign]["settle_us"] = 1e6 * settled

    return failures, figures


def farthest(values, nominal):
    """The value farthest from nominal, the first of equals."""
    key, _ = worst({index: abs(value - nominal) for index, value in enumerate(values)}, "max")
    return values[key]


# Runs

def run_ngspice(deck, timeout):
    log = deck.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = done.stdout + done.stderr
    log.write_text(text)
    # ngspice only warns about a card parameter that the model lacks and then runs on its
    # default, so a misspelt card would pass unnoticed.
    failed = r"(?im)^\s*(error|fatal)\b|timestep too small|unrecognized parameter"
    if done.returncode != 0 or re.search(failed, text):
        raise MeasureError(f"ngspice failed on {deck.name}, see {log}")


def simulate(folder, tag, code, offset, paths, vdd, temp, timeout, **stimulus):
    deck = folder / f"mixed_{tag}.sp"
    data = folder / f"mixed_{tag}.txt"
    data.unlink(missing_ok=True)
    deck.write_text(deck_text(code, offset, paths["card"], paths["osdi"], paths["vvp"],
                              data, vdd, temp, **stimulus))
    run_ngspice(deck, timeout)
    return wrdata.read(data, COLUMNS)


def wakeup_tag(code, offset):
    return f"code{code}_{'plus' if offset > 0 else 'minus'}"


def restore_tag(fr):
    return f"restore_fr_{'high' if fr else 'low'}"


def compile_model(folder, osdi):
    if osdi is not None:
        path = Path(osdi).resolve()
        if not path.is_file():
            raise MeasureError(f"compiled model {path} not found")
        return path
    source = ROOT / "veriloga/hpf.va"
    if not source.exists():
        raise MeasureError(f"no compiled model given and {source} does not exist")
    path = folder / "hpf.osdi"
    subprocess.run(["openvaf", str(source), "-o", str(path)], check=True,
                   capture_output=True, text=True)
    return path


def compile_sequencer(folder):
    vvp = folder / "hpf_seq_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "tb/hpf_seq_cosim.sv"),
                    str(ROOT / "rtl/hpf_seq.sv")], check=True, capture_output=True, text=True)
    return vvp


def model_card(text, corner):
    path = Path(text.replace("{corner}", corner)).resolve()
    if not path.is_file():
        raise MeasureError(f"model card {path} not found")
    if not re.search(r"(?im)^\s*\.model\s+hpfmod\s+hpf_model\b", path.read_text()):
        raise MeasureError(f"{path} holds no '.model hpfmod hpf_model' card")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/mixed.py")
    parser.add_argument("--card", default=os.environ.get("HPF_MODEL_CARD"),
                        help="model card file, {corner} stands for the corner's name "
                             "(default: $HPF_MODEL_CARD)")
    parser.add_argument("--osdi", default=os.environ.get("HPF_MODEL_OSDI"),
                        help="compiled model (default: $HPF_MODEL_OSDI, else veriloga/hpf.va "
                             "compiled into the run folder)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/mixed"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", 1.2)))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", 27)))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--timeout", type=int, default=900, help="seconds for each ngspice run")
    args = parser.parse_args(argv)
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # card from a fit at this corner under sign-off, else from the command line
    if args.card is None:
        if "SIGNOFF_HEADER" not in os.environ:
            parser.error("no model card: give --card or set HPF_MODEL_CARD")
        from benches.model import fit, write_model_card
        params = fit(folder, Path(os.environ["SIGNOFF_HEADER"]), os.environ["SIGNOFF_NETLIST"],
                     args.vdd, args.temp)
        args.card = str(folder / "hpf_model.params")
        write_model_card(params, args.card, args.corner)
    card = model_card(args.card, args.corner)
    paths = {"card": card, "osdi": compile_model(folder, args.osdi),
             "vvp": compile_sequencer(folder)}

    # restore runs first, as the longest
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        restores = {}
        for fr in RESTORE_RUNS:
            steps, stop, _ = restore_schedule(fr)
            restores[fr] = pool.submit(simulate, folder, restore_tag(fr), 0, VA_OFFSET, paths,
                                       args.vdd, args.temp, args.timeout, fr=fr, steps=steps,
                                       stop=stop)
        jobs = [pool.submit(simulate, folder, wakeup_tag(code, offset), code, offset, paths,
                            args.vdd, args.temp, args.timeout)
                for code, offset in RUNS]
        tables = [job.result() for job in jobs]
        restore_tables = {fr: job.result() for fr, job in restores.items()}

    failures = []
    figures = {}
    for (code, offset), table in zip(RUNS, tables):
        found, values = judge(table, code, offset, args.vdd)
        failures += found
        figures[(code, offset)] = values
    restore_figures = {}
    for fr, table in restore_tables.items():
        found, values = judge_restore(table, fr, args.vdd)
        failures += found
        if fr:
            restore_figures = values

    for message in failures:
        print(f"FAIL {message}", file=sys.stderr)
    print(f"failures = {len(failures)}")

    for name, nominal in (("boost_us", 64.0), ("bias_us", 32.0), ("ready_cycle", 96.0)):
        values = [found[name] for found in figures.values() if name in found]
        if values:
            print(f"{name} = {farthest(values, nominal):.6g}")
    for code in range(5):
        values = [found["va_error_mv"] for (run_code, _), found in figures.items()
                  if run_code == code and "va_error_mv" in found]
        if values:
            print(f"va_error_mv_code{code} = {max(values):.6g}")
    values = [found["settle_us"] for (run_code, _), found in figures.items()
              if run_code == 0 and "settle_us" in found]
    if values:
        print(f"settle_us_code0 = {max(values):.6g}")
    values = [found["vb_error_mv"] for found in figures.values() if "vb_error_mv" in found]
    if values:
        print(f"vb_error_mv = {max(values):.6g}")

    # restores, FR high
    for sign, found in restore_figures.items():
        for name in ("settle_us", "start_us"):
            if name in found:
                print(f"restore_{name[:-3]}_{sign}_us = {found[name]:.6g}")
    for name, nominal in (("boost_cycles", PULL_CYCLES), ("ready_low_cycles", RESTORE_CYCLES)):
        values = [found[name] for found in restore_figures.values()]
        if values:
            print(f"restore_{name} = {farthest(values, nominal):.6g}")
    values = [found["vb_error_mv"] for found in restore_figures.values()]
    if values:
        print(f"restore_vb_error_mv = {max(values):.6g}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError, subprocess.CalledProcessError,
            subprocess.TimeoutExpired) as error:
        detail = getattr(error, "stderr", None)
        print(f"mixed bench: {error}" + (f"\n{detail}" if detail else ""), file=sys.stderr)
        sys.exit(1)
