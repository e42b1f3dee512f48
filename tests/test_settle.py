import math

import numpy as np
import pytest

from measure import MeasureError
from measure.settle import settle_time

TAU = 1e-6
BAND = 2e-3
EXPECTED = TAU * math.log(100)


@pytest.fixture
def record():
    time = np.linspace(0, 10e-6, 2001)
    return time, 0.2 * np.exp(-time / TAU)


def test_exponential(record):
    assert settle_time(*record, BAND) == pytest.approx(EXPECTED, rel=0.005)


def test_negative_error_same_answer(record):
    time, error = record

    assert settle_time(time, -error, BAND) == pytest.approx(
        settle_time(time, error, BAND), rel=1e-12)


def test_relative_to_start():
    time = np.linspace(0, 15e-6, 3001)
    error = np.where(time < 5e-6, 0.2,
                     0.2 * np.exp(-(time - 5e-6) / TAU))

    result = settle_time(time, error, BAND, start=5e-6)

    assert result == pytest.approx(EXPECTED, rel=0.005)


def test_late_excursion_gives_later_time(record):
    time, error = record
    error = error + np.where((time >= 7e-6) & (time <= 8e-6), 5e-3, 0.0)

    assert settle_time(time, error, BAND) == pytest.approx(8e-6, rel=0.005)


def test_zero_crossing_inside_a_step():
    # The exit is on the +band edge, a quarter of the way into the step
    time = [0.0, 1.0, 2.0]
    error = [3e-3, -1e-3, -1e-3]

    assert settle_time(time, error, BAND) == pytest.approx(0.25)


def test_in_band_throughout(record):
    time, error = record

    assert settle_time(time, error * 0.005, BAND) == 0.0
    assert settle_time(time, error, BAND, start=6e-6) == 0.0


def test_never_settles(record):
    time, _ = record
    error = 0.2 * np.exp(-time / (10 * TAU))

    with pytest.raises(MeasureError, match="never settles"):
        settle_time(time, error, BAND)


def test_hold(record):
    time, error = record
    end = EXPECTED + 0.5e-6
    keep = time <= end

    assert settle_time(time[keep], error[keep], BAND, hold=0.4e-6) == \
        pytest.approx(EXPECTED, rel=0.005)
    with pytest.raises(MeasureError, match="in band for only"):
        settle_time(time[keep], error[keep], BAND, hold=1e-6)


@pytest.mark.parametrize("start", [-1e-6, 11e-6])
def test_start_outside_record(record, start):
    with pytest.raises(MeasureError, match="outside the record"):
        settle_time(*record, BAND, start=start)


@pytest.mark.parametrize("band", [0.0, -2e-3])
def test_bad_band(record, band):
    with pytest.raises(MeasureError, match="band must be positive"):
        settle_time(*record, band)


@pytest.mark.parametrize("time, error, match", [
    ([], [], "empty"),
    ([0.0, 1.0], [0.0], "2 times but 1"),
    ([0.0, 1.0, 1.0], [0.0, 0.0, 0.0], "not strictly increasing"),
    ([0.0, 1.0, 2.0], [0.0, np.inf, 0.0], "non-finite"),
])
def test_garbled_record(time, error, match):
    with pytest.raises(MeasureError, match=match):
        settle_time(time, error, BAND)


# Command line

@pytest.fixture
def wakeup(write_wrdata):
    def make(level):
        time = np.linspace(0, 20e-6, 4001)
        drift = np.where(time < 5e-6, 0.2,
                         0.2 * np.exp(-(time - 5e-6) / TAU))
        return write_wrdata("wakeup.txt", {
            "time": time,
            "v(va)": level + drift,
            "v(vb)": np.full_like(time, level),
        })
    return make


SETTLE_ARGS = ["--columns", "time", "v(va)", "v(vb)", "--band", "2e-3",
               "--start", "5e-6", "--name", "settle_us", "--scale", "1e6"]
FINAL_ARGS = ["--final-ref", "v(vb)", "--final-band", "15e-3",
              "--final-target", "0.35"]


def test_cli_good(run_module, wakeup):
    result = run_module("measure.settle", wakeup(0.35), *SETTLE_ARGS,
                        "--hold", "5e-6", *FINAL_ARGS)

    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "settle_us"
    assert float(value) == pytest.approx(EXPECTED * 1e6, rel=0.005)


def test_cli_final_ref_fails(run_module, wakeup):
    path = wakeup(0.0)

    assert run_module("measure.settle", path, *SETTLE_ARGS).returncode == 0

    result = run_module("measure.settle", path, *SETTLE_ARGS, *FINAL_ARGS)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "v(vb) ends at 0" in result.stderr


def test_cli_hold_fails(run_module, wakeup):
    result = run_module("measure.settle", wakeup(0.35), *SETTLE_ARGS,
                        "--hold", "15e-6")

    assert result.returncode != 0
    assert "in band for only" in result.stderr


def test_cli_garbled_file(run_module, cases):
    result = run_module("measure.settle", cases / "garbled_text.txt",
                        "--columns", "frequency", "vm(out)", "vm(in)",
                        "--band", "2e-3", "--name", "settle_us")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "not a number" in result.stderr


def test_cli_final_ref_must_be_read(run_module, wakeup):
    result = run_module("measure.settle", wakeup(0.35), *SETTLE_ARGS,
                        "--final-ref", "v(vc)", "--final-band", "15e-3",
                        "--final-target", "0.35")

    assert result.returncode != 0
    assert "not in --columns" in result.stderr
