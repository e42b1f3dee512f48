import math

import numpy as np
import pytest

from measure import MeasureError
from measure import wrdata
from measure.fc import corner_frequency, gain_at, worst

FC = 8.0
RC_FC = 1.0 / (2 * math.pi * 1e6 * 1e-9)


def highpass(freq, fc=FC, passband=1.0):
    x = freq / fc
    return passband * x / np.sqrt(1 + x * x)


def lowpass(freq, fc=FC):
    x = freq / fc
    return 1 / np.sqrt(1 + x * x)


def log_grid(low, high, per_decade=20):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high),
                       round(decades * per_decade) + 1)


@pytest.fixture
def rc(cases):
    data = wrdata.read(cases / "rc_highpass.txt",
                       ["frequency", "vm(out)", "vm(in)"])
    return data["frequency"], data["vm(out)"] / data["vm(in)"]


# Corner frequency

@pytest.mark.parametrize("passband", [1.0, 0.8, 12.0])
def test_analytic_highpass(passband):
    freq = log_grid(0.01, 1e4)

    fc = corner_frequency(freq, highpass(freq, passband=passband))

    assert fc == pytest.approx(FC, rel=0.01)


def test_ngspice_rc(rc):
    assert RC_FC == pytest.approx(159.155, abs=1e-3)
    assert corner_frequency(*rc) == pytest.approx(RC_FC, rel=0.01)


def test_lowpass_raises():
    freq = log_grid(0.01, 1e4)

    with pytest.raises(MeasureError):
        corner_frequency(freq, lowpass(freq))


def test_lowpass_with_flat_top_raises():
    freq = log_grid(0.001, 0.08)

    with pytest.raises(MeasureError, match="never falls"):
        corner_frequency(freq, lowpass(freq))


def test_sweep_starting_above_fc_raises():
    freq = log_grid(20.0, 1e4)

    with pytest.raises(MeasureError, match="never falls"):
        corner_frequency(freq, highpass(freq))


def test_sweep_stopping_below_fc_raises():
    freq = log_grid(0.01, 4.0)

    with pytest.raises(MeasureError, match="does not reach the passband"):
        corner_frequency(freq, highpass(freq))


def test_sweep_stopping_before_passband_raises():
    freq = log_grid(0.01, 30.0)

    with pytest.raises(MeasureError, match="does not reach the passband"):
        corner_frequency(freq, highpass(freq))


def test_drooping_top_raises():
    freq = log_grid(0.01, 1e4)
    gain = highpass(freq) * lowpass(freq, fc=5e3)

    with pytest.raises(MeasureError, match="no flat passband"):
        corner_frequency(freq, gain)


def test_second_crossing_raises():
    freq = log_grid(0.01, 1e4)
    notch = 1 - 0.5 * np.exp(-(np.log10(freq / 30.0) / 0.1) ** 2)

    with pytest.raises(MeasureError, match="3 times .*not a high-pass"):
        corner_frequency(freq, highpass(freq) * notch)


@pytest.mark.parametrize("freq, gain, match", [
    ([], [], "empty"),
    ([1.0, 2.0, 3.0], [0.1, 0.2], "3 frequencies but 2"),
    ([1.0, 3.0, 2.0], [0.1, 0.2, 0.3], "not strictly increasing"),
    ([1.0, 1.0, 2.0], [0.1, 0.2, 0.3], "not strictly increasing"),
    ([0.0, 1.0, 2.0], [0.1, 0.2, 0.3], "non-positive frequency"),
    ([1.0, 2.0, 3.0], [0.1, 0.0, 0.3], "non-positive gain"),
    ([1.0, 2.0, 3.0], [0.1, np.nan, 0.3], "non-finite"),
])
def test_bad_sweep_raises(freq, gain, match):
    with pytest.raises(MeasureError, match=match):
        corner_frequency(freq, gain)


# Gain at a frequency

def test_gain_at_ten_fc(rc):
    db = 20 * math.log10(gain_at(*rc, 10 * RC_FC))

    assert db == pytest.approx(-0.0432, abs=0.01)


def test_gain_at_fc(rc):
    db = 20 * math.log10(gain_at(*rc, RC_FC))

    assert db == pytest.approx(-3.0103, abs=0.01)


def test_gain_at_sweep_ends(rc):
    freq, gain = rc

    assert gain_at(freq, gain, freq[0]) == pytest.approx(gain[0])
    assert gain_at(freq, gain, freq[-1]) == pytest.approx(gain[-1])


def test_gain_at_is_log_log():
    # Exact on a power law, far off if interpolated linearly
    assert gain_at([1.0, 100.0], [1e-4, 1.0], 10.0) == pytest.approx(0.01)


@pytest.mark.parametrize("f", [0.5, 2e6])
def test_gain_at_outside_sweep_raises(rc, f):
    with pytest.raises(MeasureError, match="outside the sweep"):
        gain_at(*rc, f)


# Worst case

@pytest.mark.parametrize("values", [{"a": 1, "b": 2}, {"b": 2, "a": 1}])
def test_worst_min(values):
    assert worst(values, "min") == ("a", 1)


@pytest.mark.parametrize("values", [{"a": 1, "b": 2}, {"b": 2, "a": 1}])
def test_worst_max(values):
    assert worst(values, "max") == ("b", 2)


def test_worst_tie_takes_first_key():
    assert worst({"b": 1.0, "a": 1.0, "c": 3.0}, "min") == ("b", 1.0)
    assert worst({"c": 3.0, "a": 3.0}, "max") == ("c", 3.0)


@pytest.mark.parametrize("values, pick, match", [
    ({}, "min", "no values"),
    ({"a": 1.0, "b": float("nan")}, "max", "b: value is nan"),
    ({"a": 1.0}, "median", "pick must be"),
])
def test_worst_raises(values, pick, match):
    with pytest.raises(MeasureError, match=match):
        worst(values, pick)


# Command line

def test_cli_rc(run_module, cases):
    result = run_module("measure.fc", cases / "rc_highpass.txt",
                        "--out", "vm(out)", "--in", "vm(in)",
                        "--name", "fc_hz")

    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "fc_hz"
    assert float(value) == pytest.approx(RC_FC, rel=0.01)


@pytest.mark.parametrize("name, match", [
    ("garbled_text.txt", "not a number"),
    ("mislabel_order.txt", "header names"),
    ("missing.txt", "cannot read"),
])
def test_cli_bad_file_fails(run_module, cases, name, match):
    result = run_module("measure.fc", cases / name,
                        "--out", "vm(out)", "--in", "vm(in)",
                        "--name", "fc_hz")

    assert result.returncode != 0
    assert result.stdout == ""
    assert match in result.stderr


def test_cli_sweep_without_passband_fails(run_module, write_wrdata):
    freq = log_grid(0.01, 30.0)
    path = write_wrdata("short.txt", {
        "frequency": freq,
        "vm(out)": highpass(freq),
        "vm(in)": np.ones_like(freq),
    })

    result = run_module("measure.fc", path, "--name", "fc_hz")

    assert result.returncode != 0
    assert "passband" in result.stderr
