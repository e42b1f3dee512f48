#!/usr/bin/env python3
# Long records on the Verilog-A model, written to doc/model_records.rst
import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.mixed import (EN_RISE, PERIOD, compile_model, compile_sequencer, crossings,  # noqa: E402
                           model_card, run_ngspice)
from measure import MeasureError, wrdata  # noqa: E402
from measure.settle import record, settle_time  # noqa: E402

VCM = 0.35
NOMINAL_HZ = [1.0, 3.0, 8.0, 24.0, 64.0]
COLUMNS = ["time", "v(out)", "v(vb)"]
RTL_COLUMNS = COLUMNS + ["v(boost)", "v(ready)", "v(outw)"]

STEP_V = 0.3
STEP_TIME = 0.1
STEP_STOP = 8.0
STEP_BAND = 2e-3
STEP_HOLD = 1.0
STEPS = {"plus": STEP_V, "minus": -STEP_V}
FR_LEVELS = {"low": 0, "high": 1}
RESTORES_WANTED = {"low": 0, "high": 1}

TONE_VPP = 0.1
SETTLE_PERIODS = 30
MEASURED_PERIODS = 10
POINTS_PER_PERIOD = 512

FALSE_CODES = [0, 4]
FALSE_START = 200e-6
FALSE_LENGTH = 0.5
TRIPS_FILE = "trips.txt"

# The records' decks share their header: card, corner, tolerances, supply and VCM.
DECK_HEAD = """* model record: {title}
.include {card}
.temp {temp}
.param vdd={vdd}
.option method=gear reltol=1e-4 abstol=1e-15

"""
SUPPLY = """vdd vdd 0 {{vdd}}
vvcm vcmsrc 0 {vcm}
rvcm vcmsrc vcm 10k
"""

DECK = DECK_HEAD + "* supply, reference and control levels\n" + SUPPLY + """ven en 0 {{vdd}}
vboost boost 0 0
vbias bias 0 0
vfr fr 0 0
{branches}

* electrode side, 1 kOhm
vin insrc 0 {source}
rin insrc in 1k

n1 in out vb vcm en boost bias br1 br2 br3 br4 fr outw vdd 0 hpfmod

* wrdata prints time to nine digits, so the short steps at an edge can repeat a time.
* We linearize onto the print step before writing.
.control
pre_osdi {osdi}
set wr_vecnames
set wr_singlescale
tran {step} {stop} 0 {max_step}
linearize
wrdata {data} v(out) v(vb)
.endc
.end
"""


RTL_DECK = DECK_HEAD + "* supply, reference, EN, code and FR\n" + SUPPLY + """ven ensrc 0 pwl(0 0 {en_rise} 0 {en_rise_end} {{vdd}})
ren ensrc en 1k
cen en 0 20f
{controls}

* clock gate
* The free 1 MHz clock and the gate stay digital, because an analog clock source would
* force a time point at every edge through seconds of record. Only the gated clock
* crosses to analog and back: d_cosim fed straight from a digital edge between time
* points stops on 'time reversal' when the solver steps back. The latch follows clk_req
* while the clock is low, as in silicon.
vrate rate 0 1
aclock rate d_free clock
.model clock d_osc cntl_array=[0 1] freq_array=[{frequency} {frequency}] duty_cycle=0.5
+ init_phase=180
afreelow d_free d_free_n inverter
.model inverter d_inverter
alatch d_clkreq d_free_n NULL NULL d_enable NULL latch
.model latch d_dlatch ic=1
agate [d_free d_enable] d_gated gate
.model gate d_and
aclockout [d_gated] [clkgated] bridge_out
rclk clkgated clk 1k
cclk clk 0 20f

* sequencer RTL
aadc [outw fr ctrl2 ctrl1 ctrl0 en clk] [d_outw d_fr d_ctrl2 d_ctrl1 d_ctrl0 d_en d_clk] bridge_in
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}
asequencer [d_outw d_fr d_ctrl2 d_ctrl1 d_ctrl0 d_en d_clk]
+ [d_clkreq d_ready d_br4 d_br3 d_br2 d_br1 d_bias d_boost] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}"]
adac [d_ready d_br4 d_br3 d_br2 d_br1 d_bias d_boost]
+ [ready_drive br4_drive br3_drive br2_drive br1_drive bias_drive boost_drive] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=2n t_fall=2n
{loads}

* electrode side, 1 kOhm
vin insrc 0 {source}
rin insrc in 1k

n1 in out vb vcm en boost bias br1 br2 br3 br4 fr outw vdd 0 hpfmod
.ic v(out)={vcm}

* These records keep every time point rather than linearize onto a step that would
* blur the restore, so wrdata prints enough digits to keep the short steps apart.
.control
pre_osdi {osdi}
set wr_vecnames
set wr_singlescale
set numdgt=12
tran {step} {stop} 0 {max_step}
wrdata {data} v(out) v(vb) v(boost) v(ready) v(outw)
.endc
.end
"""


# Measurements

def whole_periods(time, signal, frequency, periods, points=POINTS_PER_PERIOD):
    """The last whole periods of a record, resampled on a uniform grid."""
    time, signal = record(time, signal)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency must be positive, not {frequency:g}")
    if periods < 1:
        raise MeasureError(f"need at least one period, not {periods}")
    span = periods / frequency
    start = time[-1] - span
    if start < time[0]:
        raise MeasureError(
            f"record of {time[-1] - time[0]:g} s is shorter than {periods} periods of "
            f"{frequency:g} Hz")
    grid = start + np.arange(periods * points) * (span / (periods * points))
    return np.interp(grid, time, signal)


def harmonics(time, signal, frequency, periods, count=3):
    """Amplitudes of the fundamental and its harmonics over the last whole periods."""
    samples = whole_periods(time, signal, frequency, periods)
    if count * periods >= samples.size // 2:
        raise MeasureError(f"too few samples for {count} harmonics")
    spectrum = np.fft.rfft(samples - samples.mean()) * 2 / samples.size
    return [float(abs(spectrum[k * periods])) for k in range(1, count + 1)]


def thd_db(amplitudes):
    fundamental, *rest = amplitudes
    if not rest:
        raise MeasureError("no harmonics to sum")
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(math.sqrt(sum(a * a for a in rest)) / fundamental)


def period_mean(time, signal, frequency, periods):
    return float(whole_periods(time, signal, frequency, periods).mean())


def recovery(time, baseline, step_time, band=STEP_BAND, hold=STEP_HOLD):
    """Rest level, peak excursion and time from the step until the baseline stays in band."""
    time, baseline = record(time, baseline)
    before = (time < step_time) & (time >= step_time - 0.05)
    if before.sum() < 2:
        raise MeasureError(f"no rest record in the 50 ms before the step at {step_time:g} s")
    rest = float(baseline[before].mean())
    error = baseline - rest
    peak = float(error[time >= step_time][np.argmax(np.abs(error[time >= step_time]))])
    return rest, peak, settle_time(time, error, band, start=step_time, hold=hold)


def boost_pulses(time, boost, ready, level):
    """BOOST pulses that start after READY first rises, and the time READY rose."""
    rises = crossings(time, ready, level, 1)
    if not rises:
        raise MeasureError("READY never rises")
    pulses = [t for t in crossings(time, boost, level, 1) if t > rises[0]]
    return len(pulses), rises[0]


# Runs

def branches(code):
    return "\n".join(f"vbr{k} br{k} 0 {'{vdd}' if code >= k else 0}" for k in range(1, 5))


def simulate(folder, tag, title, code, source, step, stop, max_step, setup):
    deck = folder / f"{tag}.sp"
    data = folder / f"{tag}.txt"
    data.unlink(missing_ok=True)
    deck.write_text(DECK.format(title=title, branches=branches(code), source=source, step=step,
                                stop=stop, max_step=max_step, data=data, vcm=VCM, **setup))
    run_ngspice(deck, setup["timeout"])
    return wrdata.read(data, COLUMNS)


def rtl_controls(code, fr):
    bits = [(code >> k) & 1 for k in range(3)] + [fr]
    names = ["ctrl0", "ctrl1", "ctrl2", "fr"]
    return "\n".join(f"v{name} {name}src 0 {'{vdd}' if bit else 0}\nr{name} {name}src {name} 1k\n"
                     f"c{name} {name} 0 20f" for name, bit in zip(names, bits))


def simulate_rtl(folder, tag, title, code, fr, source, step, stop, max_step, setup):
    deck = folder / f"{tag}.sp"
    data = folder / f"{tag}.txt"
    data.unlink(missing_ok=True)
    loads = "\n".join(f"r{name} {name}_drive {name} 4k\nc{name} {name} 0 20f"
                      for name in ("boost", "bias", "br1", "br2", "br3", "br4", "ready"))
    deck.write_text(RTL_DECK.format(
        title=title, card=setup["card"], temp=setup["temp"], vdd=setup["vdd"], vcm=VCM,
        en_rise=EN_RISE, en_rise_end=EN_RISE + 2e-9, controls=rtl_controls(code, fr),
        frequency=1 / PERIOD, vvp=setup["vvp"], loads=loads, source=source, osdi=setup["osdi"], step=step, stop=stop,
        max_step=max_step, data=data))
    run_ngspice(deck, setup["timeout"])
    return wrdata.read(data, RTL_COLUMNS)


def electrode_step(folder, name, size, fr_name, setup):
    source = f"pwl(0 {VCM} {STEP_TIME} {VCM} {STEP_TIME + 10e-6} {VCM + size})"
    table = simulate_rtl(folder, f"step_{name}_fr_{fr_name}",
                         f"{1000 * size:+.0f} mV electrode step, code 0, FR {fr_name}", 0,
                         FR_LEVELS[fr_name], source, 100e-6, STEP_STOP, 1e-3, setup)
    time = table["time"]
    baseline = table["v(out)"] - table["v(vb)"]
    rest, peak, settled = recovery(time, baseline, STEP_TIME)
    restores, _ = boost_pulses(time, table["v(boost)"], table["v(ready)"], setup["vdd"] / 2)
    return {"rest_mv": 1e3 * rest, "peak_mv": 1e3 * peak, "recovery_s": settled,
            "restores": restores}


def false_restore(folder, code, setup):
    frequency = 10 * NOMINAL_HZ[code]
    source = f"sin({VCM} {TONE_VPP / 2} {frequency:g} {FALSE_START:g})"
    table = simulate_rtl(folder, f"false_code{code}",
                         f"{1000 * TONE_VPP:.0f} mVpp at {frequency:g} Hz, code {code}, FR high",
                         code, 1, source, 1 / frequency / 256, FALSE_START + FALSE_LENGTH,
                         1 / frequency / 256, setup)
    time = table["time"]
    level = setup["vdd"] / 2
    restores, ready = boost_pulses(time, table["v(boost)"], table["v(ready)"], level)
    flags = [t for t in crossings(time, table["v(outw)"], level, 1) if t > ready]
    after = time > ready
    baseline = table["v(out)"][after] - table["v(vb)"][after]
    return {"frequency_hz": frequency, "restores": restores, "flags": len(flags),
            "high_mv": 1e3 * float(baseline.max()), "low_mv": 1e3 * float(baseline.min())}


def tone(folder, code, setup):
    frequency = 10 * NOMINAL_HZ[code]
    period = 1 / frequency
    source = f"sin({VCM} {TONE_VPP / 2} {frequency:g})"
    table = simulate(folder, f"tone_code{code}",
                     f"{1000 * TONE_VPP:.0f} mVpp at {frequency:g} Hz, code {code}", code, source,
                     period / 256, (SETTLE_PERIODS + MEASURED_PERIODS) * period, period / 256, setup)
    time = table["time"]
    baseline = table["v(out)"] - table["v(vb)"]
    amplitudes = harmonics(time, baseline, frequency, MEASURED_PERIODS)
    half = MEASURED_PERIODS // 2
    shift = period_mean(time, baseline, frequency, MEASURED_PERIODS) - baseline[0]
    late = period_mean(time, baseline, frequency, half)
    early = period_mean(time[time <= time[-1] - half * period],
                        baseline[time <= time[-1] - half * period], frequency, half)
    return {
        "frequency_hz": frequency,
        "gain_db": 20 * math.log10(amplitudes[0] / (TONE_VPP / 2)),
        "h2_db": 20 * math.log10(amplitudes[1] / amplitudes[0]),
        "h3_db": 20 * math.log10(amplitudes[2] / amplitudes[0]),
        "thd_db": thd_db(amplitudes),
        "shift_mv": 1e3 * shift,
        "drift_mv": 1e3 * (late - early),
    }


# Page

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(line.rstrip() for line in lines)


def duration(seconds):
    if seconds >= 0.1:
        return f"{seconds:.3f} s"
    if seconds >= 1e-4:
        return f"{1e3 * seconds:.2f} ms"
    return f"{1e6 * seconds:.1f} us"


def page(setup, steps, tones, falses, failures):
    trip_values, trip_source = setup["trips"]
    lines = [
        ".. Generated by scripts/model_records.py (make records). Rerun it rather than editing.",
        "",
        "Model records",
        "=============",
        "",
        "These records take seconds of simulated time, so they run on the Verilog-A model of the "
        "filter rather than on transistors and stay out of CI. Every figure on this page comes "
        f"from the model ({setup['model']}) with {setup['card_source']}, at corner "
        f"{setup['corner']} ({setup['temp']:g} C, {setup['vdd']:g} V). The restore comparator "
        f"trips at {1e3 * trip_values['trip_pos']:+.1f} and {1e3 * trip_values['trip_neg']:+.1f} "
        f"mV of VA - VB ({trip_source}). In the electrode steps and the false-restore runs the "
        "sequencer's RTL drives the model through d_cosim from EN, as in the mixed-signal bench, "
        "but behind a clock gate that lets its 1 MHz clock through only while it asks for it, as "
        "in silicon. In the distortion runs DC sources hold the control pins, so the filter is "
        "in run with BOOST low.",
        "",
        f"Run: {setup['run']}.",
        "",
        "Electrode step",
        "--------------",
        "",
        f"EN rises at {1e6 * EN_RISE:g} us with the lowest code, and after the wake-up a "
        f"{1000 * STEP_V:.0f} mV step reaches IN through 1 kOhm at {STEP_TIME:g} s. We time how "
        f"long the baseline (VA - VB) takes to come back within {1e3 * STEP_BAND:g} mV of its "
        f"rest value for good. The record runs to {STEP_STOP:g} s, and the baseline must then have "
        f"stayed in band for at least {STEP_HOLD:g} s. Because the stack conducts far more in one "
        "direction than the other, both polarities are run. With FR low the stack alone brings "
        "the baseline back. With FR high the comparator flags the step and the sequencer starts "
        "a fast restore, which ties VA to VB through the boost switch. Restores counts the BOOST "
        "pulses after READY first rose: one is wanted with FR high and none with FR low.",
        "",
    ]
    rows = []
    for name, size in STEPS.items():
        for fr_name in FR_LEVELS:
            found = steps.get((name, fr_name))
            if found is None:
                rows.append([f"{1000 * size:+.0f}", fr_name] + ["failed"] * 4)
            else:
                rows.append([f"{1000 * size:+.0f}", fr_name, f"{found['rest_mv']:.3f}",
                             f"{found['peak_mv']:.1f}", duration(found["recovery_s"]),
                             str(found["restores"])])
    lines += [table(["Step (mV)", "FR", "Rest (mV)", "Peak excursion (mV)", "Recovery",
                     "Restores"], rows), ""]
    lines += [
        ".. figure:: electrode_step.png",
        "",
        "   Baseline after the electrode step at the lowest code with FR low (top) and FR high "
        "(bottom left), and VA - VB in the false-restore runs (bottom right), from the model in "
        f"the run above ({setup['run']}).",
        "",
        "False restore",
        "-------------",
        "",
        f"A restore must not start on signal. With FR high, after the wake-up, a "
        f"{1000 * TONE_VPP:.0f} mVpp sine at ten times the nominal corner frequency reaches IN "
        f"from {1e6 * FALSE_START:g} us for {FALSE_LENGTH:g} s, at the lowest and at the highest "
        "code. We count the BOOST pulses after READY, which should be none, and the times OUTW "
        "rose, and give the highest and lowest VA - VB after READY. The baseline shift of the "
        "distortion runs below adds to the positive side.",
        "",
    ]
    rows = []
    for code in FALSE_CODES:
        found = falses.get(code)
        frequency = f"{10 * NOMINAL_HZ[code]:g}"
        if found is None:
            rows.append([str(code), frequency] + ["failed"] * 4)
        else:
            rows.append([str(code), frequency, str(found["restores"]), str(found["flags"]),
                         f"{found['high_mv']:+.1f}", f"{found['low_mv']:+.1f}"])
    lines += [table(["Code", "f (Hz)", "Restores", "OUTW rises", "Highest VA - VB (mV)",
                     "Lowest VA - VB (mV)"], rows), ""]
    lines += [
        "Distortion and baseline shift",
        "-----------------------------",
        "",
        f"Each code gets a {1000 * TONE_VPP:.0f} mVpp sine on IN at ten times its nominal corner "
        f"frequency. After {SETTLE_PERIODS} periods we analyse the last {MEASURED_PERIODS} whole "
        "periods of VA - VB. THD sums the second and third harmonics of an FFT of those periods. "
        "The baseline shift is the mean of VA - VB over the same periods less its rest value at "
        "the start, and the drift is the change of that mean between the two halves, which shows "
        "whether the shift had settled.",
        "",
    ]
    rows = []
    for code in range(5):
        found = tones.get(code)
        frequency = f"{10 * NOMINAL_HZ[code]:g}"
        if found is None:
            rows.append([str(code), frequency] + ["failed"] * 6)
        else:
            rows.append([str(code), frequency, f"{found['gain_db']:.2f}", f"{found['h2_db']:.1f}",
                         f"{found['h3_db']:.1f}", f"{found['thd_db']:.1f}",
                         f"{found['shift_mv']:.2f}", f"{found['drift_mv']:.3f}"])
    lines += [table(["Code", "f (Hz)", "Gain (dB)", "H2 (dBc)", "H3 (dBc)", "THD (dB)",
                     "Shift (mV)", "Drift (mV)"], rows), ""]
    lines += ["Failures", "--------", ""]
    if failures:
        lines += ["These records did not complete or did not give what they should:", ""]
        lines += [f"- {message}" for message in failures]
    else:
        lines.append("Every record completed and gave what it should.")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/model_records.py")
    parser.add_argument("--card", default=os.environ.get("HPF_MODEL_CARD"),
                        help="model card file, {corner} stands for the corner's name "
                             "(default: $HPF_MODEL_CARD)")
    parser.add_argument("--osdi", default=os.environ.get("HPF_MODEL_OSDI"),
                        help="compiled model (default: $HPF_MODEL_OSDI, else veriloga/hpf.va "
                             "compiled into the output folder)")
    parser.add_argument("--corner", default="tt", help="a corner of signoff/hpf.limits.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "build/records")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc/model_records.rst")
    parser.add_argument("--timeout", type=int, default=1800, help="seconds for each ngspice run")
    parser.add_argument("--source", help="where the card came from, as the page should say it")
    args = parser.parse_args(argv)
    if args.card is None:
        parser.error("no model card: give --card or set HPF_MODEL_CARD")

    vdd, temp = corner_supply(args.corner)
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    card = model_card(args.card, args.corner)
    osdi = compile_model(folder, args.osdi)
    setup = {"card": card, "osdi": osdi, "vdd": vdd, "temp": temp,
             "corner": args.corner, "timeout": args.timeout, "vvp": compile_sequencer(folder),
             "card_source": args.source or f"the card {_shown(card)}", "run": run_name(),
             "card_name": _shown(card), "model": _shown(osdi if args.osdi else ROOT / "veriloga/hpf.va"),
             "trips": trips(card)}
    write_trips(folder, setup["trips"][0])

    failures, steps, tones, falses = [], {}, {}, {}
    for name, size in STEPS.items():
        for fr_name, wanted in RESTORES_WANTED.items():
            label = f"{1000 * size:+.0f} mV electrode step, FR {fr_name}"
            try:
                found = steps[(name, fr_name)] = electrode_step(folder, name, size, fr_name, setup)
            except (MeasureError, subprocess.TimeoutExpired) as error:
                failures.append(f"{label}: {error}")
                continue
            if found["restores"] != wanted:
                failures.append(f"{label}: {found['restores']} restores, want {wanted}")
    for code in FALSE_CODES:
        try:
            found = falses[code] = false_restore(folder, code, setup)
        except (MeasureError, subprocess.TimeoutExpired) as error:
            failures.append(f"false-restore run at code {code}: {error}")
            continue
        if found["restores"]:
            failures.append(f"false-restore run at code {code}: {found['restores']} restores")
    for code in range(5):
        try:
            tones[code] = tone(folder, code, setup)
        except (MeasureError, subprocess.TimeoutExpired) as error:
            failures.append(f"tone at code {code}: {error}")

    args.doc.write_text(page(setup, steps, tones, falses, failures))
    for message in failures:
        print(f"FAIL {message}", file=sys.stderr)
    print(f"wrote {args.doc}, {len(failures)} failed records")
    return 1 if failures else 0


def trips(card, source=ROOT / "veriloga/hpf.va"):
    """The comparator's trips in volts from the card or else hpf.va, and which it was."""
    values = {}
    for name in ("trip_pos", "trip_neg"):
        found = re.search(rf"(?im)^\+\s*{name}\s*=\s*(\S+)", Path(card).read_text())
        if found:
            values[name] = float(found[1])
    if len(values) == 2:
        where = "from the card"
    elif not values:
        for name in ("trip_pos", "trip_neg"):
            found = re.search(rf"parameter\s+real\s+{name}\s*=\s*([-+0-9.eE]+)", source.read_text())
            if not found:
                raise MeasureError(f"no default {name} in {source}")
            values[name] = float(found[1])
        where = "hpf.va's defaults, since the card gives none"
    else:
        raise MeasureError(f"{card} gives only one of trip_pos and trip_neg")
    return values, where


def write_trips(folder, values):
    """The trips for the plot, in volts."""
    (folder / TRIPS_FILE).write_text(f"{values['trip_pos']:.6g} {values['trip_neg']:.6g}\n")


def read_trips(folder):
    text = (folder / TRIPS_FILE).read_text().split()
    if len(text) != 2:
        raise MeasureError(f"{folder / TRIPS_FILE} holds {len(text)} values, want 2")
    return float(text[0]), float(text[1])


def run_name():
    """The commit and date of this run, marked when the tree has changes."""
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"git describe failed: {done.stderr.strip()}")
    date = datetime.date.today().isoformat()
    return f"make records on commit {done.stdout.strip()}, {date}"


def corner_supply(name, limits=ROOT / "signoff/hpf.limits.toml"):
    with open(limits, "rb") as f:
        corners = tomllib.load(f).get("corner", [])
    for corner in corners:
        if corner["name"] == name:
            return float(corner["vdd"]), float(corner["temp"])
    known = ", ".join(corner["name"] for corner in corners)
    raise MeasureError(f"no corner {name} in {limits} (it has {known})")


def _shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError, subprocess.CalledProcessError) as error:
        detail = getattr(error, "stderr", None)
        print(f"model records: {error}" + (f"\n{detail}" if detail else ""), file=sys.stderr)
        sys.exit(1)
