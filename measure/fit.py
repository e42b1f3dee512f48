# Fits of the behavioural model's parameters to block simulations

import math
import re

import numpy as np

from measure import MeasureError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    if not (math.isfinite(temp_c) and -273.15 < temp_c):
        raise MeasureError(f"temperature {temp_c!r} C is not physical")
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def _vector(values, name, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D list")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} has a non-finite value")
    if size is not None and values.size != size:
        raise MeasureError(f"{name} has {values.size} values, expected {size}")
    return values


def branch_currents(code_currents):
    """Base branch and the four switched branches from the five thermometer codes."""
    totals = _vector(code_currents, "code currents", 5)
    steps = np.diff(totals)
    if totals[0] <= 0 or np.any(steps <= 0):
        raise MeasureError(f"code currents {list(totals)} do not rise from a positive base")
    return [float(totals[0])] + [float(step) for step in steps]


def slope_factor(currents, gate_volts, ut):
    """Slope factor n and gate intercept of V_G = a + n U_T ln(I), weak inversion."""
    currents = _vector(currents, "currents")
    gate_volts = _vector(gate_volts, "gate voltages", currents.size)
    if currents.size < 3:
        raise MeasureError("a slope factor needs at least three points")
    if np.any(currents <= 0):
        raise MeasureError("currents must be positive")
    if np.ptp(np.log(currents)) < math.log(4):
        raise MeasureError("currents span less than a factor of 4")

    logs = np.log(currents)
    slope, intercept = np.polyfit(logs, gate_volts, 1)
    n = slope / ut

    # A slope factor outside 1 to 3 means the replica is not in weak inversion.
    if not 1.0 <= n <= 3.0:
        raise MeasureError(f"slope factor {n:.4g} outside 1 to 3")
    residual = gate_volts - (intercept + slope * logs)
    if np.max(np.abs(residual)) > 0.1 * ut * np.ptp(logs):
        raise MeasureError(f"gate voltage departs {1e3 * np.max(np.abs(residual)):.3g} mV "
                           "from the weak-inversion line")
    return float(n), float(intercept)


def forward_current(current_above, current_below, delta, ut):
    """Forward current I_F of I = I_F (1 - exp(-V / U_T)), from V = +delta and -delta."""
    if not (delta > 0 and ut > 0):
        raise MeasureError("delta and U_T must be positive")
    for value in (current_above, current_below):
        if not math.isfinite(value):
            raise MeasureError("non-finite stack current")
    if current_above <= 0 or current_below >= 0:
        raise MeasureError(f"stack currents {current_above:g} and {current_below:g} A "
                           "do not follow the sign of V_A - V_B")
    return (current_above - current_below) / (2 * math.sinh(delta / ut))


def k_law(currents, ratios, i_zero):
    """k_ratio, k_power and i_moderate of K = k_ratio (I / i_zero)^k_power exp(I / i_moderate).

    ln K is linear in the three, so one least-squares solve fits them.
    """
    currents = _vector(currents, "currents")
    ratios = _vector(ratios, "K values", currents.size)
    if not i_zero > 0:
        raise MeasureError("i_zero must be positive")
    if currents.size < 4:
        raise MeasureError("the K law needs at least four codes, one more than its terms")
    if np.any(currents <= 0) or np.any(ratios <= 0):
        raise MeasureError("currents and K values must be positive")
    if np.ptp(np.log(currents)) < math.log(16):
        raise MeasureError("currents span less than a factor of 16")

    columns = np.column_stack([np.ones_like(currents), np.log(currents / i_zero), currents])
    (log_ratio, power, bend), *_ = np.linalg.lstsq(columns, np.log(ratios), rcond=None)

    # K can only rise as the replica leaves weak inversion, so a downward bend is a broken fit.
    if not bend > 0:
        raise MeasureError(f"K bends down with the code current ({bend:.4g} per A)")
    residual = np.log(ratios) - columns @ np.array([log_ratio, power, bend])
    if np.max(np.abs(residual)) > 0.03:
        raise MeasureError(f"K departs {100 * np.max(np.abs(residual)):.3g} % from its law")
    return float(math.exp(log_ratio)), float(power), float(1 / bend)


def k_from_law(current, k_ratio, k_power, i_moderate, i_zero):
    return k_ratio * (current / i_zero) ** k_power * math.exp(current / i_moderate)


def conductance(current_above, current_below, delta):
    if not delta > 0:
        raise MeasureError("delta must be positive")
    value = (current_above - current_below) / (2 * delta)
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"conductance {value:g} S is not positive")
    return value


def leak_current(forward, offset, ut):
    """Current into VA that holds it offset above VB through the stack."""
    if not (forward > 0 and ut > 0 and math.isfinite(offset)):
        raise MeasureError("leak needs a positive forward current and a finite offset")
    return forward * (1 - math.exp(-offset / ut))


def lowpass_corner(freq, gain):
    """-3 dB frequency of a low-pass magnitude response, gain normalised to its first point."""
    freq = _vector(freq, "frequencies")
    gain = _vector(gain, "gain", freq.size)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if np.any(gain <= 0):
        raise MeasureError("gain must be positive")

    target = gain[0] / math.sqrt(2)
    below = np.flatnonzero(gain < target)
    if below.size == 0:
        raise MeasureError("response never falls 3 dB")
    i = below[0]
    if i == 0:
        raise MeasureError("response starts below its own corner")
    t = (math.log(target) - math.log(gain[i - 1])) / (math.log(gain[i]) - math.log(gain[i - 1]))
    return math.exp(math.log(freq[i - 1]) + t * math.log(freq[i] / freq[i - 1]))


def servo_response(freq, real, imag):
    """Time constants of H = 1 / (1 + s tau + s^2 tau tau2) fitted below the corner.

    1/H - 1 is linear in the unknowns, so the imaginary part gives tau and the real part
    gives tau tau2 and the loop's small DC error.
    """
    freq = _vector(freq, "frequencies")
    real = _vector(real, "real part", freq.size)
    imag = _vector(imag, "imaginary part", freq.size)
    response = real + 1j * imag
    if np.any(response == 0):
        raise MeasureError("response has a zero")
    corner = lowpass_corner(freq, np.abs(response))

    window = freq <= corner / 3
    if np.count_nonzero(window) < 4:
        raise MeasureError(f"fewer than four points below a third of the corner ({corner:.4g} Hz)")
    omega = 2 * math.pi * freq[window]
    inverse = 1 / response[window] - 1

    tau = float(np.sum(omega * inverse.imag) / np.sum(omega ** 2))
    columns = np.column_stack([np.ones_like(omega), -omega ** 2])
    (_, product), *_ = np.linalg.lstsq(columns, inverse.real, rcond=None)
    if not tau > 0:
        raise MeasureError(f"servo time constant {tau:g} s is not positive")
    if not product > 0:
        raise MeasureError("servo response has no second-order lag")
    return tau, float(product / tau), corner


# Wiring capacitance from a netlist

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*")


def spice_value(token):
    found = NUMBER.fullmatch(token.lower())
    if not found:
        raise MeasureError(f"'{token}' is not a SPICE number")
    value = float(found[1]) * SUFFIXES.get(found[2], 1.0)
    if not math.isfinite(value):
        raise MeasureError(f"'{token}' is not finite")
    return value


def wiring_capacitance(text, cell, node):
    """Sum of the capacitors placed in subcircuit cell with one end on node.

    An RC extraction splits a net into NODE__1 and so on, and those pieces count as node.
    """
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s;|\s\$\s", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    body = None
    for line in lines:
        words = line.split()
        if body is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports = [word.lower() for word in words[2:]]
                body = []
        elif words[0].lower() == ".ends":
            break
        else:
            body.append(words)
    else:
        raise MeasureError(f"no complete subcircuit {cell}" if body is not None
                           else f"no subcircuit {cell}")
    if node.lower() not in ports:
        raise MeasureError(f"{node} is not a port of {cell}")

    def on_node(name):
        name = name.lower()
        return name == node.lower() or name.startswith(node.lower() + "__")

    total = 0.0
    for words in body:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise MeasureError(f"capacitor line '{' '.join(words)}' has no value")
        if on_node(words[1]) == on_node(words[2]):
            continue
        value = spice_value(words[3].split("=")[-1])
        if value < 0:
            raise MeasureError(f"capacitor {words[0]} is negative")
        total += value
    return total


def window_trips(time, swing, flag, level):
    """Trips of the restore comparator from a slow triangle of swing = VA - VB.

    The triangle starts at 0, goes up, down through 0 and back. The flag must rise and
    fall once on each side, in that order. The result holds the two trips, where the
    flag rises, and the two releases, where it falls.
    """
    time = _vector(time, "time")
    swing = _vector(swing, "swing", time.size)
    flag = _vector(flag, "flag", time.size)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time not strictly increasing")
    if flag[0] > level:
        raise MeasureError("flag high at the start of the triangle, with VA at VB")

    high = flag > level
    edges = np.flatnonzero(high[1:] != high[:-1])
    if edges.size != 4:
        raise MeasureError(f"flag has {edges.size} edges, want a rise and a fall on each side")
    points = []
    for index in edges:
        share = (level - flag[index]) / (flag[index + 1] - flag[index])
        points.append(float(swing[index] + share * (swing[index + 1] - swing[index])))
    trip_pos, release_pos, trip_neg, release_neg = points
    if not trip_pos >= release_pos > 0 > release_neg >= trip_neg:
        raise MeasureError(
            "trips out of order: rise at {:+.4g}, fall at {:+.4g}, rise at {:+.4g}, "
            "fall at {:+.4g} V".format(*points))
    return {"trip_pos": trip_pos, "release_pos": release_pos,
            "trip_neg": trip_neg, "release_neg": release_neg}
