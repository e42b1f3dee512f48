import math

import numpy as np
import pytest

from measure import MeasureError
from measure import fit

UT = fit.thermal_voltage(27.0)
DELTA = 5e-3


def stack_currents(forward, delta=DELTA, ut=UT):
    return (forward * (1 - math.exp(-delta / ut)), forward * (1 - math.exp(delta / ut)))


# Thermal voltage

def test_thermal_voltage():
    assert fit.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)
    assert fit.thermal_voltage(70.0) / fit.thermal_voltage(0.0) == pytest.approx(343.15 / 273.15)


@pytest.mark.parametrize("temp", [-300.0, math.nan])
def test_thermal_voltage_rejects_nonsense(temp):
    with pytest.raises(MeasureError):
        fit.thermal_voltage(temp)


# Branch currents

def test_branch_currents():
    branches = fit.branch_currents([1e-9, 3e-9, 8e-9, 24e-9, 64e-9])
    assert branches == pytest.approx([1e-9, 2e-9, 5e-9, 16e-9, 40e-9])


@pytest.mark.parametrize("totals", [
    [1e-9, 3e-9, 8e-9, 24e-9],
    [1e-9, 8e-9, 3e-9, 24e-9, 64e-9],
    [0.0, 3e-9, 8e-9, 24e-9, 64e-9],
    [1e-9, 3e-9, math.nan, 24e-9, 64e-9],
])
def test_branch_currents_reject_bad_codes(totals):
    with pytest.raises(MeasureError):
        fit.branch_currents(totals)


# Slope factor and K from a synthesized replica and stack

def replica(n, k_ratio, currents, vb=0.35, vg0=0.1, i_zero=1e-9):
    gates = vg0 + n * (vb + UT * np.log(currents / (k_ratio * i_zero)))
    forwards = currents / (4 * k_ratio)
    return gates, forwards


@pytest.mark.parametrize("n", [1.15, 1.4])
def test_slope_factor_and_k_recovered(n):
    currents = np.array([1e-9, 3e-9, 8e-9, 24e-9, 64e-9])
    gates, forwards = replica(n, 76.0, currents)
    fitted, _ = fit.slope_factor(currents, gates, UT)
    assert fitted == pytest.approx(n, rel=1e-6)

    above, below = stack_currents(forwards[2])
    forward = fit.forward_current(above, below, DELTA, UT)
    assert currents[2] / (4 * forward) == pytest.approx(76.0, rel=1e-9)


def test_slope_factor_rejects_half_slope():
    currents = np.array([1e-9, 3e-9, 8e-9, 24e-9, 64e-9])
    gates, _ = replica(1.3, 76.0, currents)
    with pytest.raises(MeasureError):
        fit.slope_factor(currents, 0.5 * gates, UT)


def test_slope_factor_rejects_strong_inversion():
    # square law: V_G = V_T + sqrt(I / beta), far from a straight line in ln(I)
    currents = np.geomspace(1e-6, 1e-3, 6)
    gates = 0.4 + np.sqrt(currents / 1e-3)
    with pytest.raises(MeasureError):
        fit.slope_factor(currents, gates, UT)


@pytest.mark.parametrize("currents, gates", [
    ([1e-9, 2e-9, 3e-9], [0.40, 0.41, 0.42]),
    ([1e-9, 8e-9, 64e-9], [0.40, 0.43]),
    ([1e-9, -8e-9, 64e-9], [0.40, 0.43, 0.46]),
    ([], []),
])
def test_slope_factor_rejects_garbled_input(currents, gates):
    with pytest.raises(MeasureError):
        fit.slope_factor(currents, gates, UT)


def test_forward_current_rejects_swapped_sign():
    above, below = stack_currents(4e-12)
    with pytest.raises(MeasureError):
        fit.forward_current(below, above, DELTA, UT)


def test_conductance():
    assert fit.conductance(12.5e-6 * DELTA, -12.5e-6 * DELTA, DELTA) == pytest.approx(12.5e-6)
    with pytest.raises(MeasureError):
        fit.conductance(-1e-9, 1e-9, DELTA)


def test_leak_follows_offset_sign():
    assert fit.leak_current(4e-12, 1e-3, UT) == pytest.approx(4e-12 * (1 - math.exp(-1e-3 / UT)))
    assert fit.leak_current(4e-12, -1e-3, UT) < 0
    with pytest.raises(MeasureError):
        fit.leak_current(0.0, 1e-3, UT)


# Servo response

def servo(freq, tau, lag, error=0.0):
    s = 2j * np.pi * freq
    return 1 / (1 + error + s * tau + s * s * tau * lag)


def test_lowpass_corner():
    freq = np.geomspace(1e3, 1e7, 81)
    gain = 1 / np.sqrt(1 + (freq / 2e5) ** 2)
    assert fit.lowpass_corner(freq, gain) == pytest.approx(2e5, rel=1e-2)


def test_lowpass_corner_rejects_highpass():
    freq = np.geomspace(1e3, 1e7, 81)
    gain = (freq / 2e5) / np.sqrt(1 + (freq / 2e5) ** 2)
    with pytest.raises(MeasureError):
        fit.lowpass_corner(freq, gain)


@pytest.mark.parametrize("error", [0.0, 2e-3])
def test_servo_time_constants_recovered(error):
    freq = np.geomspace(1e3, 1e6, 31)
    response = servo(freq, 0.8e-6, 0.27e-6, error)
    tau, lag, corner = fit.servo_response(freq, response.real, response.imag)
    assert tau == pytest.approx(0.8e-6, rel=1e-6)
    assert lag == pytest.approx(0.27e-6, rel=1e-3)
    assert 1e5 < corner < 5e5


def test_servo_rejects_leading_phase():
    freq = np.geomspace(1e3, 1e6, 31)
    response = np.conj(servo(freq, 0.8e-6, 0.27e-6))
    with pytest.raises(MeasureError):
        fit.servo_response(freq, response.real, response.imag)


def test_servo_rejects_short_or_garbled_sweep():
    freq = np.geomspace(1e3, 1e6, 31)
    response = servo(freq, 0.8e-6, 0.27e-6)
    with pytest.raises(MeasureError):
        fit.servo_response(freq[20:], response.real[20:], response.imag[20:])
    with pytest.raises(MeasureError):
        fit.servo_response(freq, response.real[:-1], response.imag)
    real = response.real.copy()
    real[3] = math.nan
    with pytest.raises(MeasureError):
        fit.servo_response(freq, real, response.imag)


# K law

CODE_CURRENTS = np.array([1e-9, 3e-9, 8e-9, 24e-9, 64e-9])


def law(currents, k_ratio=80.0, k_power=0.01, i_moderate=1.6e-6):
    return np.array([fit.k_from_law(i, k_ratio, k_power, i_moderate, 1e-9) for i in currents])


def test_k_law_predicts_left_out_code():
    outer = [0, 1, 3, 4]
    ratios = law(CODE_CURRENTS)
    k_ratio, k_power, i_moderate = fit.k_law(CODE_CURRENTS[outer], ratios[outer], 1e-9)
    assert (k_ratio, k_power, i_moderate) == pytest.approx((80.0, 0.01, 1.6e-6), rel=1e-6)
    middle = fit.k_from_law(8e-9, k_ratio, k_power, i_moderate, 1e-9)
    assert middle == pytest.approx(80.0 * 8 ** 0.01 * math.exp(8e-9 / 1.6e-6), rel=1e-9)


def test_k_law_at_zero_power():
    assert fit.k_from_law(1e-9, 76.0, 0.0, 1.0, 1e-9) == pytest.approx(76.0)


def test_k_law_rejects_downward_bend():
    ratios = law(CODE_CURRENTS, i_moderate=-1.6e-6)
    with pytest.raises(MeasureError):
        fit.k_law(CODE_CURRENTS, ratios, 1e-9)


def test_k_law_rejects_scatter():
    ratios = law(CODE_CURRENTS) * np.array([1.0, 1.08, 0.95, 1.06, 1.0])
    with pytest.raises(MeasureError):
        fit.k_law(CODE_CURRENTS, ratios, 1e-9)


@pytest.mark.parametrize("currents, ratios", [
    ([1e-9, 24e-9, 64e-9], [80.0, 82.0, 85.0]),
    ([1e-9, 3e-9, 24e-9, 64e-9], [80.0, 81.0, 82.0]),
    ([1e-9, 1.5e-9, 2e-9, 3e-9], [80.0, 80.1, 80.2, 80.3]),
    ([1e-9, 3e-9, 24e-9, 64e-9], [80.0, -81.0, 82.0, 85.0]),
    ([1e-9, 3e-9, math.nan, 64e-9], [80.0, 81.0, 82.0, 85.0]),
])
def test_k_law_rejects_garbled_input(currents, ratios):
    with pytest.raises(MeasureError):
        fit.k_law(currents, ratios, 1e-9)


# Wiring from a netlist

@pytest.mark.parametrize("token, value", [
    ("100f", 1e-13), ("2.7842e-16", 2.7842e-16), ("0.1pF", 1e-13), ("1meg", 1e6), (".5n", 5e-10)])
def test_spice_value(token, value):
    assert fit.spice_value(token) == pytest.approx(value)


@pytest.mark.parametrize("token", ["8x0", "nan", "1.2.3", "", "1O0f"])
def test_spice_value_rejects_garbled(token):
    with pytest.raises(MeasureError):
        fit.spice_value(token)


def test_wiring_on_a_port(cases):
    # 100 fF to VSS, 20 fF to the gate line and 30 fF from a piece of VA; the capacitor
    # inside VA, the one off VA, the other cell's and the commented one are left out
    text = (cases / "wiring_core.spice").read_text()
    assert fit.wiring_capacitance(text, "core", "VA") == pytest.approx(150e-15)
    assert fit.wiring_capacitance(text, "CORE", "va") == pytest.approx(150e-15)


def test_wiring_of_a_schematic_is_zero(cases):
    text = (cases / "wiring_core.spice").read_text()
    assert fit.wiring_capacitance(text, "core", "VDD") == 0


@pytest.mark.parametrize("name, cell, node", [
    ("wiring_core.spice", "hpf_core", "VA"),
    ("wiring_core.spice", "core", "vg"),
    ("wiring_garbled.spice", "core", "VA"),
    ("wiring_no_ends.spice", "core", "VA"),
    ("empty.txt", "core", "VA"),
])
def test_wiring_rejects_missing_or_garbled(cases, name, cell, node):
    with pytest.raises(MeasureError):
        fit.wiring_capacitance((cases / name).read_text(), cell, node)


# Restore comparator trips

def triangle(trips=(0.125, 0.121, -0.115, -0.111), swing=0.2, points=4001):
    """Flag of an ideal window comparator on a triangle of VA - VB, 0 to 1.2 V."""
    time = np.linspace(0, 4, points)
    va = np.interp(time, [0, 1, 3, 4], [0, swing, -swing, 0])
    trip_pos, release_pos, trip_neg, release_neg = trips
    flag = np.zeros_like(time)
    high = False
    for k, v in enumerate(va):
        if high:
            high = not release_neg < v < release_pos
        else:
            high = not trip_neg < v < trip_pos
        flag[k] = 1.2 * high
    return time, va, flag


def test_window_trips_known():
    found = fit.window_trips(*triangle(), 0.6)

    step = 0.4 / 2000
    assert found["trip_pos"] == pytest.approx(0.125, abs=step)
    assert found["release_pos"] == pytest.approx(0.121, abs=step)
    assert found["trip_neg"] == pytest.approx(-0.115, abs=step)
    assert found["release_neg"] == pytest.approx(-0.111, abs=step)


def test_window_trips_never_trips():
    with pytest.raises(MeasureError, match="0 edges"):
        fit.window_trips(*triangle(swing=0.1), 0.6)


def test_window_trips_high_at_rest():
    time, va, flag = triangle()
    flag[:10] = 1.2

    with pytest.raises(MeasureError, match="flag high at the start"):
        fit.window_trips(time, va, flag, 0.6)


def test_window_trips_inverted_flag():
    time, va, flag = triangle()

    with pytest.raises(MeasureError):
        fit.window_trips(time, va, 1.2 - flag, 0.6)


def test_window_trips_out_of_order():
    # a trip below zero on the rising side
    time, va, flag = triangle()

    with pytest.raises(MeasureError, match="out of order"):
        fit.window_trips(time, -va, flag, 0.6)
