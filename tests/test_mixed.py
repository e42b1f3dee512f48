import math

import numpy as np
import pytest

from benches.mixed import (PERIOD, STEP_RISE, VCM, crossings, deck_text, farthest, judge,
                           judge_restore, main, model_card, restore_schedule, step_source,
                           worst_error)
from measure import MeasureError

VDD = 1.2
EDGE = 2e-9


# Edge times

@pytest.fixture
def sine():
    time = np.linspace(0, 3, 30001)
    return time, np.sin(2 * math.pi * time)


def test_crossings_rising(sine):
    found = crossings(*sine, 0.5, 1)
    want = [k + 1 / 12 for k in range(3)]

    assert found == pytest.approx(want, abs=1e-6)


def test_crossings_falling(sine):
    found = crossings(*sine, 0.5, -1)
    want = [k + 5 / 12 for k in range(3)]

    assert found == pytest.approx(want, abs=1e-6)


def test_crossings_flat_level_gives_none(sine):
    assert crossings(*sine, 1.5, 1) == []


@pytest.mark.parametrize("time, signal, direction, match", [
    ([], [], 1, "fewer than 2"),
    ([0.0, 1.0], [0.0], 1, "2 times but 1"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 1, "not strictly increasing"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 1, "non-finite"),
    ([0.0, 1.0], [0.0, 1.0], 0, "direction"),
])
def test_crossings_garbled(time, signal, direction, match):
    with pytest.raises(MeasureError, match=match):
        crossings(time, signal, 0.5, direction)


def test_worst_error_window():
    time = np.linspace(0, 10, 101)
    error = np.where(time < 5, -3.0, 0.5) * np.exp(-time)

    assert worst_error(time, error, 0, 10) == pytest.approx(3.0)
    assert worst_error(time, error, 6, 10) == pytest.approx(0.5 * math.exp(-6))


def test_worst_error_either_order():
    time = np.linspace(0, 10, 101)
    first = np.where(time < 5, -3e-3, 1e-3)
    second = np.where(time < 5, 1e-3, -3e-3)

    assert worst_error(time, first, 0, 10) == pytest.approx(3e-3)
    assert worst_error(time, second, 0, 10) == pytest.approx(3e-3)


def test_worst_error_outside_record():
    time = np.linspace(0, 10, 101)

    with pytest.raises(MeasureError, match="not inside the record"):
        worst_error(time, time, 5, 11)


@pytest.mark.parametrize("values", [[63.0, 64.5], [64.5, 63.0]])
def test_farthest_either_order(values):
    assert farthest(values, 64.0) == 63.0


# Wake-up judged on ideal waveforms

def level(time, rises, falls):
    """0 to VDD steps with 2 ns ramps."""
    signal = np.zeros_like(time)
    for t in rises:
        signal += np.clip((time - t) / EDGE, 0, 1)
    for t in falls:
        signal -= np.clip((time - t) / EDGE, 0, 1)
    return VDD * signal


def wakeup(code, ready_cycle=96, va_error=0.0, br_falls=None):
    time = np.arange(0, 140e-6, 5e-9)
    edges = 0.5e-6 + PERIOD * np.arange(140)
    cycle0 = 10.5e-6

    def at(cycle):
        return cycle0 + cycle * PERIOD

    table = {
        "time": time,
        "v(en)": level(time, [10e-6], []),
        "v(clk)": level(time, edges, edges + PERIOD / 2),
        "v(boost)": level(time, [at(0)], [at(64)]),
        "v(bias)": level(time, [at(32)], [at(64)]),
        "v(ready)": level(time, [at(ready_cycle)], []),
    }
    for k in range(1, 5):
        falls = [] if code >= k else [at(64)]
        if br_falls is not None:
            falls = br_falls.get(k, falls)
        table[f"v(br{k})"] = level(time, [at(0)], falls)
    vb = np.full_like(time, 0.35)
    table["v(vb)"] = vb
    table["v(out)"] = vb + np.where(time > at(90), va_error, 0.2)
    return table


@pytest.mark.parametrize("code", range(5))
def test_judge_good_wakeup(code):
    failures, figures = judge(wakeup(code), code, 0.2, VDD)

    assert failures == []
    assert figures["boost_us"] == pytest.approx(64, abs=0.01)
    assert figures["bias_us"] == pytest.approx(32, abs=0.01)
    assert figures["ready_cycle"] == pytest.approx(96, abs=0.01)
    assert figures["va_error_mv"] == pytest.approx(0, abs=1e-9)


def test_judge_ready_early():
    failures, figures = judge(wakeup(2, ready_cycle=95), 2, 0.2, VDD)

    assert figures["ready_cycle"] == pytest.approx(95, abs=0.01)
    assert any("ready rise at cycle 95" in message for message in failures)


def test_judge_branch_kept_on():
    # code 2 must drop BR3 at cycle 64
    failures, _ = judge(wakeup(2, br_falls={3: []}), 2, 0.2, VDD)

    assert any("br3 has 0 falls" in message for message in failures)


@pytest.mark.parametrize("error", [3e-3, -3e-3])
def test_judge_va_off(error):
    failures, figures = judge(wakeup(0, va_error=error), 0, 0.2, VDD)

    assert figures["va_error_mv"] == pytest.approx(3.0, rel=1e-6)
    assert any("abs(VA - VB)" in message for message in failures)


def test_judge_no_enable():
    table = wakeup(0)
    table["v(en)"] = np.zeros_like(table["time"])

    failures, figures = judge(table, 0, 0.2, VDD)

    assert failures and figures == {}


# Restore runs judged on ideal waveforms

def restore_run(fr, delay=6, pull=32, settle=32, skip=(), late=0.0):
    """A wake-up at code 0 and the two electrode steps, each restored after delay cycles."""
    steps, stop, _ = restore_schedule(fr)
    time = np.arange(0, stop, 5e-9)
    edges = 0.5e-6 + PERIOD * np.arange(round(stop / PERIOD) + 1)
    cycle0 = 10.5e-6

    def at(cycle):
        return cycle0 + cycle * PERIOD

    boost, bias, ready = ([at(0)], [at(64)]), ([at(32)], [at(64)]), ([at(96)], [])
    outw = ([], [])
    error = np.where(time > at(90), 0.0, 0.2)
    request = time < at(96)
    for index, (start, size) in enumerate(steps):
        begin = at(math.ceil((start - cycle0) / PERIOD) + delay)
        if fr and index not in skip:
            outw[0].append(start + 0.5e-6)
            outw[1].append(begin + 2e-6)
            for rises, falls in (boost, bias):
                rises.append(begin)
                falls.append(begin + pull * PERIOD)
            ready[1].append(begin)
            ready[0].append(begin + (pull + settle) * PERIOD)
            back = begin + (pull + 1) * PERIOD + late
            request |= (time > start + 0.5e-6) & (time < begin + (pull + settle + 2) * PERIOD)
        else:
            back = stop
        error = np.where((time > start) & (time < back), size, error)

    table = {
        "time": time,
        "v(en)": level(time, [10e-6], []),
        "v(clk)": level(time, edges, edges + PERIOD / 2),
        "v(boost)": level(time, *boost),
        "v(bias)": level(time, *bias),
        "v(ready)": level(time, *ready),
        "v(outw)": level(time, *outw),
        "v(clkreq)": VDD * request,
    }
    for k in range(1, 5):
        table[f"v(br{k})"] = level(time, [at(0)], [at(64)])
    table["v(vb)"] = np.full_like(time, VCM)
    table["v(out)"] = VCM + error
    return table


def test_restore_schedule():
    steps, stop, gap = restore_schedule(1)
    low_steps, low_stop, low_gap = restore_schedule(0)

    assert [size for _, size in steps] == [0.3, -0.3]
    assert gap == pytest.approx(200e-6)
    assert low_gap < gap
    assert stop > steps[-1][0] + gap
    assert [size for _, size in low_steps] == [0.3, -0.3]


def test_step_source():
    text = step_source([(100e-6, 0.3), (200e-6, -0.3)])

    assert text.startswith(f"pwl(0 {VCM:g} 0.0001 {VCM:g}")
    assert f"{100e-6 + STEP_RISE:.9g} 0.65" in text
    assert text.endswith(f"{200e-6 + STEP_RISE:.9g} 0.35)")


def test_deck_passes_fr_and_outw():
    text = deck_text(0, 0.2, "card", "model.osdi", "seq.vvp", "data.txt", VDD, 27, fr=1,
                     steps=[(140e-6, 0.3)], stop=300e-6)

    assert "[outw fr ctrl2 ctrl1 ctrl0 en clk]" in text
    assert "[d_clkreq d_ready" in text
    assert "vfr frsrc 0 {vdd}" in text
    assert "br4 fr outw vdd 0 hpfmod" in text


def test_judge_restore_good():
    failures, figures = judge_restore(restore_run(1), 1, VDD)

    assert failures == []
    assert set(figures) == {"plus", "minus"}
    for found in figures.values():
        assert found["boost_cycles"] == pytest.approx(32, abs=0.01)
        assert found["ready_low_cycles"] == pytest.approx(64, abs=0.01)
        assert 6 < found["start_us"] < 7.5
        assert 38 < found["settle_us"] < 41


def test_judge_restore_missing():
    failures, figures = judge_restore(restore_run(1, skip=[1]), 1, VDD)

    assert "plus" in figures and "minus" not in figures
    assert any("-300 mV step: want one restore" in message for message in failures)


def test_judge_restore_short_pull():
    failures, _ = judge_restore(restore_run(1, pull=31), 1, VDD)

    assert any("BOOST high for 31.000 cycles" in message for message in failures)


def test_judge_restore_slow_return():
    failures, figures = judge_restore(restore_run(1, late=120e-6), 1, VDD)

    assert figures["plus"]["settle_us"] > 150
    assert any("VA within 2 mV of VB only" in message for message in failures)


def test_judge_quiet_with_fr_low():
    failures, figures = judge_restore(restore_run(0), 0, VDD)

    assert failures == [] and figures == {}


def test_judge_flag_with_fr_low():
    table = restore_run(0)
    table["v(outw)"] = level(table["time"], [141e-6], [150e-6])

    failures, _ = judge_restore(table, 0, VDD)

    assert failures == ["FR low: OUTW rises"]


def test_judge_restore_with_fr_low():
    table = restore_run(0)
    table["v(boost)"] = table["v(boost)"] + level(table["time"], [150e-6], [182e-6])

    failures, _ = judge_restore(table, 0, VDD)

    assert any("boost has 2 edges, a restore started with FR low" in message for message in failures)


# Model card

def test_model_card_corner(cases):
    path = str(cases / "model_card.params").replace("model_card", "{corner}")

    assert model_card(path, "model_card") == cases / "model_card.params"


def test_model_card_other_name(cases):
    with pytest.raises(MeasureError, match="holds no"):
        model_card(str(cases / "model_card_other.params"), "tt")


def test_model_card_missing(cases):
    with pytest.raises(MeasureError, match="not found"):
        model_card(str(cases / "no_such.params"), "tt")


def test_command_without_card(monkeypatch):
    monkeypatch.delenv("HPF_MODEL_CARD", raising=False)

    with pytest.raises(SystemExit) as exit_info:
        main([])
    assert exit_info.value.code != 0
