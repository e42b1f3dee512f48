import numpy as np
import pytest

from measure import MeasureError
from measure.windows import windows

VDD = 1.2


def square(time, period, delay=0.5e-6, edge=1e-9):
    """A clock that rises at delay + k period, with linear edges, as a PULSE source gives."""
    phase = np.mod(time - delay, period)
    high = 0.5 * period
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - high) / edge, 0, 1)
    return VDD * (up - down) * (time >= delay)


def step(time, at, edge=0.2e-9):
    return VDD * np.clip((time - at) / edge, 0, 1)


@pytest.fixture
def time():
    return np.linspace(0, 130e-6, 1_300_001)


def record(time, period=1e-6, first=10.5e-6, boost=64, ready=96):
    delay = 0.1e-9
    clock = square(time, period)
    boost_line = step(time, first + delay) - step(time, first + boost * period + delay)
    ready_line = step(time, first + ready * period + delay)
    return time, clock, boost_line, ready_line


def test_counts_of_a_good_wakeup(time):
    boost, ready = windows(*record(time))

    assert boost == pytest.approx(64, abs=0.01)
    assert ready == pytest.approx(96, abs=0.01)


def test_unequal_counts_in_both_orders(time):
    assert windows(*record(time, boost=63, ready=97)) == pytest.approx((63, 97), abs=0.01)
    assert windows(*record(time, boost=65, ready=95)) == pytest.approx((65, 95), abs=0.01)


def test_period_comes_from_the_clock(time):
    # At 2 MHz the same windows are half as long in time
    boost, ready = windows(*record(time, period=0.5e-6))

    assert (boost, ready) == pytest.approx((64, 96), abs=0.01)


def test_inverted_ready_is_refused(time):
    t, clock, boost, ready = record(time)

    with pytest.raises(MeasureError, match="READY never rises"):
        windows(t, clock, boost, VDD - ready)


def test_boost_stuck_high_is_refused(time):
    t, clock, boost, ready = record(time)

    with pytest.raises(MeasureError, match="BOOST never falls"):
        windows(t, clock, step(t, 10.5e-6), ready)


def test_second_boost_is_refused(time):
    t, clock, boost, ready = record(time)
    boost = boost + step(t, 110e-6) - step(t, 112e-6)

    with pytest.raises(MeasureError, match="rises 2 times"):
        windows(t, clock, boost, ready)


def test_dead_clock_is_refused(time):
    t, clock, boost, ready = record(time)

    with pytest.raises(MeasureError, match="clock never moves"):
        windows(t, np.zeros_like(t), boost, ready)


def test_command_prints_both_counts(write_wrdata, run_module, time):
    t, clock, boost, ready = record(time[::20])
    path = write_wrdata("windows.txt", {"time": t, "clk": clock, "boost": boost, "ready": ready})

    done = run_module("measure.windows", path, "--columns", "time", "clk", "boost", "ready",
                      "--expect", "64", "96")

    assert done.returncode == 0, done.stderr
    assert "boost_cycles = 64" in done.stdout
    assert "ready_cycles = 96" in done.stdout


def test_command_flags_a_short_boost(write_wrdata, run_module, time):
    t, clock, boost, ready = record(time[::20], boost=62)
    path = write_wrdata("windows.txt", {"time": t, "clk": clock, "boost": boost, "ready": ready})

    done = run_module("measure.windows", path, "--columns", "time", "clk", "boost", "ready",
                      "--expect", "64", "96")

    assert done.returncode == 2
    assert "boost_cycles = 62" in done.stdout
    assert "BOOST 62 cycles" in done.stderr


def test_command_fails_on_a_missing_column(write_wrdata, run_module, time):
    t, clock, boost, ready = record(time[::20])
    path = write_wrdata("windows.txt", {"time": t, "clk": clock, "boost": boost})

    done = run_module("measure.windows", path, "--columns", "time", "clk", "boost", "ready",
                      "--expect", "64", "96")

    assert done.returncode == 1
    assert done.stdout == ""


def test_command_fails_on_a_garbled_file(cases, run_module):
    done = run_module("measure.windows", cases / "garbled_text.txt", "--columns", "time", "clk",
                      "boost", "ready", "--expect", "64", "96")

    assert done.returncode == 1
    assert done.stdout == ""
