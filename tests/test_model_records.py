import math

import numpy as np
import pytest

from measure import MeasureError
from scripts.model_records import (boost_pulses, corner_supply, duration, harmonics, page,
                                   period_mean, read_trips, recovery, rtl_controls, thd_db, trips,
                                   whole_periods, write_trips)

FREQUENCY = 80.0


@pytest.fixture
def tone():
    # uneven steps and a partial period in front, as a transient gives them
    rng = np.random.default_rng(1)
    steps = rng.uniform(0.5, 1.5, 40000)
    time = np.cumsum(steps) * (12.3 / FREQUENCY / steps.sum())
    phase = 2 * math.pi * FREQUENCY * time
    signal = 5e-3 + 0.05 * np.sin(phase) + 1e-3 * np.sin(2 * phase + 0.3) \
        + 0.5e-3 * np.cos(3 * phase)
    return time, signal


def test_harmonics_known(tone):
    amplitudes = harmonics(*tone, FREQUENCY, 10)

    assert amplitudes == pytest.approx([0.05, 1e-3, 0.5e-3], rel=2e-3)


def test_thd_known(tone):
    want = 20 * math.log10(math.hypot(1e-3, 0.5e-3) / 0.05)

    assert thd_db(harmonics(*tone, FREQUENCY, 10)) == pytest.approx(want, abs=0.05)


def test_thd_order():
    assert thd_db([1.0, 0.01, 0.0]) == pytest.approx(-40.0)
    assert thd_db([0.01, 1.0, 0.0]) == pytest.approx(40.0)


def test_thd_no_fundamental():
    with pytest.raises(MeasureError, match="no fundamental"):
        thd_db([0.0, 1e-3, 1e-3])


@pytest.mark.parametrize("offset", [5e-3, -5e-3])
def test_period_mean_sign(tone, offset):
    time, signal = tone

    assert period_mean(time, signal - 5e-3 + offset, FREQUENCY, 10) == \
        pytest.approx(offset, abs=2e-6)


def test_record_too_short(tone):
    with pytest.raises(MeasureError, match="shorter than 20 periods"):
        whole_periods(*tone, FREQUENCY, 20)


@pytest.mark.parametrize("frequency", [0.0, -FREQUENCY, math.nan])
def test_bad_frequency(tone, frequency):
    with pytest.raises(MeasureError, match="frequency must be positive"):
        whole_periods(*tone, frequency, 10)


def test_garbled_record():
    with pytest.raises(MeasureError, match="not strictly increasing"):
        harmonics([0.0, 1.0, 0.5], [0.0, 0.0, 0.0], 1.0, 1)


# Electrode step

TAU = 0.16
REST = -0.8e-3


def step_record(size, tau=TAU):
    time = np.linspace(0, 5, 50001)
    baseline = REST + np.where(time < 0.1, 0.0, size * np.exp(-(time - 0.1) / tau))
    return time, baseline


@pytest.mark.parametrize("size", [0.3, -0.3])
def test_recovery_known(size):
    rest, peak, settled = recovery(*step_record(size), 0.1)

    assert rest == pytest.approx(REST, abs=1e-9)
    assert peak == pytest.approx(size, rel=1e-3)
    assert settled == pytest.approx(TAU * math.log(0.3 / 2e-3), rel=2e-3)


def test_recovery_never():
    with pytest.raises(MeasureError, match="never settles"):
        recovery(*step_record(0.3, tau=2.0), 0.1)


def test_recovery_too_short_hold():
    with pytest.raises(MeasureError, match="in band for only"):
        recovery(*step_record(0.3, tau=0.8), 0.1)


def test_recovery_no_rest():
    time, baseline = step_record(0.3)

    with pytest.raises(MeasureError, match="no rest record"):
        recovery(time[time >= 0.1], baseline[time >= 0.1], 0.1)


# Restores

def pulses(rises, falls, time):
    signal = np.zeros_like(time)
    for t in rises:
        signal[time >= t] += 1.2
    for t in falls:
        signal[time >= t] -= 1.2
    return signal


def test_boost_pulses_after_ready():
    time = np.linspace(0, 1e-3, 100001)
    boost = pulses([10e-6, 300e-6, 600e-6], [74e-6, 332e-6, 632e-6], time)
    ready = pulses([106e-6, 364e-6, 664e-6], [300e-6, 600e-6], time)

    count, ready_time = boost_pulses(time, boost, ready, 0.6)

    assert count == 2
    assert ready_time == pytest.approx(106e-6, abs=1e-8)


def test_boost_pulses_without_ready():
    time = np.linspace(0, 1e-3, 1001)

    with pytest.raises(MeasureError, match="READY never rises"):
        boost_pulses(time, np.zeros_like(time), np.zeros_like(time), 0.6)


def test_rtl_controls_code_and_fr():
    text = rtl_controls(4, 1)

    assert "vctrl0 ctrl0src 0 0" in text and "vctrl2 ctrl2src 0 {vdd}" in text
    assert "vfr frsrc 0 {vdd}" in text
    assert "vfr frsrc 0 0" in rtl_controls(4, 0)


# Trips

CARD = """.model hpfmod hpf_model
+ cin=2e-11
"""


def test_trips_from_card(tmp_path):
    card = tmp_path / "card.params"
    card.write_text(CARD + "+ trip_pos=0.12475\n+ trip_neg=-0.1157\n+ hysteresis=0.005\n")

    values, where = trips(card)

    assert values == {"trip_pos": 0.12475, "trip_neg": -0.1157}
    assert where == "from the card"


def test_trips_default_from_model(tmp_path):
    card = tmp_path / "card.params"
    card.write_text(CARD)

    values, where = trips(card)

    assert values == {"trip_pos": 0.125, "trip_neg": -0.115}
    assert "defaults" in where


def test_trips_half_given(tmp_path):
    card = tmp_path / "card.params"
    card.write_text(CARD + "+ trip_pos=0.12\n")

    with pytest.raises(MeasureError, match="only one"):
        trips(card)


def test_trips_file(tmp_path):
    write_trips(tmp_path, {"trip_pos": 0.12475, "trip_neg": -0.1157})

    assert read_trips(tmp_path) == (0.12475, -0.1157)


# Page

SETUP = {"model": "veriloga/hpf.va", "card_name": "hpf_model.params",
         "card_source": "the card hpf_model.params",
         "run": "make records on commit 0000000, 2026-01-01", "corner": "tt",
         "temp": 27.0, "vdd": 1.2, "trips": ({"trip_pos": 0.125, "trip_neg": -0.115}, "from the card")}


def test_page_lists_failures():
    text = page(SETUP, {}, {}, {}, ["tone at code 3: ngspice failed"])

    assert text.startswith(".. Generated by scripts/model_records.py")
    assert "- tone at code 3: ngspice failed" in text
    assert text.count("failed") >= 5 * 6 + 4 * 4 + 2 * 4


def test_page_restore_rows():
    steps = {(name, fr): {"rest_mv": -0.01, "peak_mv": 295.6 if name == "plus" else -295.6,
                          "recovery_s": 2.4 if fr == "low" else 44e-6,
                          "restores": 1 if fr == "high" else 0}
             for name in ("plus", "minus") for fr in ("low", "high")}
    falses = {code: {"frequency_hz": 10.0, "restores": 0, "flags": 0, "high_mv": 68.7,
                     "low_mv": -44.6} for code in (0, 4)}

    text = page(SETUP, steps, {}, falses, [])

    rows = [line.split() for line in text.splitlines() if line.startswith(("+300", "-300"))]
    assert [(row[1], row[-1]) for row in rows] == [("low", "0"), ("high", "1")] * 2
    assert "44.0 us" in text and "2.400 s" in text
    assert "+68.7" in text and "-44.6" in text
    assert "make records on commit 0000000, 2026-01-01" in text.split(".. figure::")[1]
    assert "Every record completed and gave what it should." in text


@pytest.mark.parametrize("seconds, shown", [(2.4026, "2.403 s"), (1.5e-3, "1.50 ms"),
                                            (44.03e-6, "44.0 us")])
def test_duration(seconds, shown):
    assert duration(seconds) == shown


def test_corner_supply():
    assert corner_supply("ss_cold") == (1.08, 0.0)
    assert corner_supply("ff_hot") == (1.32, 70.0)


def test_corner_supply_unknown():
    with pytest.raises(MeasureError, match="no corner nokit_hot"):
        corner_supply("nokit_hot")
