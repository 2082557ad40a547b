# ----------------------------------------------------------------------------
# gondola_bias_model.py : replica gm, tail noise and start-up time
# ----------------------------------------------------------------------------
"""Model of Gondola-Bias from block simulations at one corner.

The beta-multiplier core holds the unit device's gm near 2(1 - 1/sqrt(K))/R.
The model starts from that square-law figure and adds, in turn, the string's
temperature coefficients, the body effect of the wide branch, moderate and
weak inversion of the unit device (EKV), which carry gm*R toward ln K in
quarter-rate, the range switches' on-resistance and leakage, the output
conductance of the mirror chain, and the bench pair's own inversion level at
the delivered tail current.
"""
import json
import math
import sys
from pathlib import Path

import numpy as np

BOLTZMANN  = 1.380649e-23
CHARGE     = 1.602176634e-19
KELVIN     = 273.15
NOMINAL_C  = 27.0

PAIR_UNITS = 3                  # units in one bench-pair device
TAIL_UNITS = 2 * PAIR_UNITS     # delivered tail over the core current
FIRST_FIT  = (1e-6, 200e-6)     # unit current window of the first EKV guess, A
SETTLE_LOG = math.log(20.0)     # 5% of a first-order step
RANGES     = ("full_rate", "low_power", "quarter_rate")


class ModelError(Exception):
    pass


# ============================================================================
# Device equations
# ============================================================================

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def ekv_current(v):
    """Normalised forward current of the EKV model, v = (Vp - Vs)/Ut."""
    return np.logaddexp(0.0, np.asarray(v) / 2.0) ** 2


def ekv_voltage(ic):
    """Inverse of ekv_current: v from the inversion coefficient."""
    root = np.sqrt(np.asarray(ic, dtype=float))
    return 2.0 * (root + np.log(-np.expm1(-root)))


def ekv_gm_factor(ic):
    """gm * n * Ut / Id: 1 in weak inversion, 1/sqrt(ic) in strong."""
    root = np.sqrt(np.asarray(ic, dtype=float))
    return -np.expm1(-root) / root


def square_law_gm(k, resistance):
    """Unit-device gm of a beta multiplier at the square law."""
    if k <= 1 or resistance <= 0:
        raise ModelError(f"square law needs K > 1 and R > 0, got K = {k}, R = {resistance}")
    return 2.0 * (1.0 - 1.0 / math.sqrt(k)) / resistance


# ============================================================================
# Fits to block simulations
# ============================================================================

def window(current, other, low, high, least):
    """Points whose current lies between low and high, at least least of them."""
    current, other = np.asarray(current, float), np.asarray(other, float)
    inside = (current > low) & (current < high)
    if inside.sum() < least:
        raise ModelError(f"fewer than {least} points between {low:.3g} A and {high:.3g} A to fit")
    return current[inside], other[inside]


def fit_ekv(gate, current, ut, low, high):
    """Threshold, slope factor and specific current over low..high amps.

    For a trial specific current the EKV voltage is linear in the gate
    voltage, so the slope factor and threshold come from a straight line and
    the specific current from a search over a log grid.
    """
    current, gate = window(current, gate, low, high, 5)
    best = None
    for specific in np.geomspace(current.min() / 50, current.max() * 100, 500):
        slope, offset = np.polyfit(gate, ekv_voltage(current / specific), 1)
        if slope <= 0:
            continue
        error = np.sum(np.log(specific * ekv_current(slope * gate + offset) / current) ** 2)
        if best is None or error < best[0]:
            best = (error, specific, slope, offset)
    if best is None:
        raise ModelError("no EKV fit: current does not rise with gate voltage")
    _, specific, slope, offset = best
    return {"threshold": -offset / slope, "slope": 1.0 / (slope * ut), "specific": specific}


def fit_gm_factor(current, gm, ut, units, low, high):
    """Slope factor and specific current of a device from its gm against Id."""
    current, gm = window(current, gm, low, high, 3)
    best = None
    for specific in np.geomspace(current.min() / units / 100, current.max() / units * 10, 600):
        shape = ekv_gm_factor(current / (units * specific)) * current / ut
        inverse_slope = np.dot(shape, gm) / np.dot(shape, shape)
        error = np.sum((inverse_slope * shape / gm - 1.0) ** 2)
        if best is None or error < best[0]:
            best = (error, specific, 1.0 / inverse_slope)
    _, specific, slope = best
    return {"slope": slope, "specific": specific}


def fit_temperature_coefficients(temps_c, values):
    """Value at 27 C and its first and second temperature coefficients."""
    temps_c, values = np.asarray(temps_c, float), np.asarray(values, float)
    if len(temps_c) < 3:
        raise ModelError("a quadratic temperature fit needs three temperatures")
    second, first, nominal = np.polyfit(temps_c - NOMINAL_C, values, 2)
    return {"nominal": nominal, "tc1": first / nominal, "tc2": second / nominal}


def resistance_at(fit, temp_c):
    delta = temp_c - NOMINAL_C
    return fit["nominal"] * (1.0 + fit["tc1"] * delta + fit["tc2"] * delta ** 2)


def interpolate(x, xs, ys, what):
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    if not xs.min() <= x <= xs.max():
        raise ModelError(f"{what}: {x:.4g} lies outside the simulated {xs.min():.4g} to {xs.max():.4g}")
    return float(np.interp(x, xs, ys))


# ============================================================================
# Core loop
# ============================================================================

def solve_core(device, k, body, resistance, ut):
    """Core current from (1 + m) I R = n Ut [v(I/Is) - v(I/(K Is))]."""
    n, specific = device["slope"], device["specific"]

    def mismatch(ic):
        return ((1 + body) * ic * specific * resistance
                - n * ut * (ekv_voltage(ic) - ekv_voltage(ic / k)))

    low, high = 1e-6, 1e8
    if mismatch(low) > 0 or mismatch(high) < 0:
        raise ModelError("the core loop has no solution in 1e-6 < I/Is < 1e8")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if mismatch(middle) > 0:
            high = middle
        else:
            low = middle
    ic = math.sqrt(low * high)
    return ic * specific, ic


def body_coefficient(point, current, source_level):
    """m = dVth/dVsb of the wide branch at its current and source voltage.

    Each simulated source level gives the gate shift that keeps the wide
    branch's current, over that level, less one.
    """
    reference = point["wide_at"]["0"]
    gate_zero = interpolate(current, reference["current"], reference["gate"], "wide branch at Vs = 0")
    levels, coefficients = [], []
    for level, sweep in sorted(point["wide_at"].items(), key=lambda item: float(item[0])):
        if float(level) == 0:
            continue
        gate = interpolate(current, sweep["current"], sweep["gate"], f"wide branch at Vs = {level}")
        levels.append(float(level))
        coefficients.append((gate - gate_zero) / float(level) - 1.0)
    if not levels:
        raise ModelError("no wide-branch sweep with its source raised")
    return float(np.interp(source_level, levels, coefficients))


def ratio_k(point, current):
    """K at the gate where the wide branch, source grounded, carries current.

    The loop compares the unit at the core current with the wide branch at
    the same current, where each of its units runs at a K-th of it, so K is
    taken there and not at the unit's own gate, which is about (1 + m) I R
    higher. K of the short unit changes by a few percent over that step.
    """
    wide = point["wide_at"]["0"]
    gate = interpolate(current, wide["current"], wide["gate"], "wide branch")
    return current / interpolate(gate, point["unit"]["gate"], point["unit"]["current"], "unit device")


# ============================================================================
# Source string and range switches
# ============================================================================

def parallel(first, second):
    return first * second / (first + second)


def string_parts(parameters, temp_c):
    return {part: resistance_at(parameters[f"string_{part}"], temp_c)
            for part in ("upper", "middle", "lower")}


def string_resistance(parts, point, range_name, current=None):
    """Source voltage over core current, and the leakage of each switch.

    In full-rate both switches are on. In low-power xsw is off and leaks at
    rmid, and in quarter-rate xswl leaks at rlow as well. Each leakage leaves
    the string at its tap, so the parts below it carry less than the core
    current, and the taps are found by iteration. Without a current the
    leakage is left out.
    """
    upper, middle, lower = parts["upper"], parts["middle"], parts["lower"]
    switch_on, low_switch_on = point["switch_on_ohm"], point["low_switch_on_ohm"]
    leakage = point["leakage"]
    if range_name == "full_rate":
        return upper + parallel(switch_on, middle + parallel(low_switch_on, lower)), 0.0, 0.0
    if range_name == "low_power":
        # xswl closed across the lower part, so only rmid is a leaking tap
        middle, lower = middle + parallel(low_switch_on, lower), 0.0
    elif range_name != "quarter_rate":
        raise ModelError(f"no range {range_name}, only {', '.join(RANGES)}")
    if current is None:
        return upper + middle + lower, 0.0, 0.0

    # taps from the bottom up
    mid_leakage = low_leakage = 0.0
    for _ in range(20):
        low_tap = (current - mid_leakage - low_leakage) * lower
        mid_tap = low_tap + (current - mid_leakage) * middle
        mid_leakage = interpolate(mid_tap, leakage["tap"], leakage["switch"], "xsw leakage")
        if range_name == "quarter_rate":
            low_leakage = interpolate(low_tap, leakage["tap"], leakage["low_switch"], "xswl leakage")
    low_tap = (current - mid_leakage - low_leakage) * lower
    mid_tap = low_tap + (current - mid_leakage) * middle
    return upper + mid_tap / current, mid_leakage, low_leakage


# ============================================================================
# Replica gm
# ============================================================================

def replica_gm(parameters, temp_c, range_name):
    """Replica gm at one temperature and range, with each term of the model."""
    point = parameters["temperatures"].get(_key(temp_c))
    if point is None:
        raise ModelError(f"no block simulation at {temp_c} C")
    if range_name not in RANGES:
        raise ModelError(f"no range {range_name}, only {', '.join(RANGES)}")
    ut = thermal_voltage(temp_c)
    parts = string_parts(parameters, temp_c)
    unit = point["unit"]

    # first guess over a wide window, then a fit over the currents the loop spans
    device = fit_ekv(unit["gate"], unit["current"], ut, *FIRST_FIT)
    resistance, _, _ = string_resistance(parts, point, range_name)
    k, body = 8.0, 0.0
    for _ in range(4):
        current, ic = solve_core(device, k, body, resistance, ut)
        device = fit_ekv(unit["gate"], unit["current"], ut, current / k / 1.4, current * 1.4)
        k = ratio_k(point, current)
        resistance, mid_leakage, low_leakage = string_resistance(parts, point, range_name, current)
        body = body_coefficient(point, current, current * resistance)
    current, ic = solve_core(device, k, body, resistance, ut)
    unit_gm = current * float(ekv_gm_factor(ic)) / (device["slope"] * ut)
    wide_gm = current * float(ekv_gm_factor(ic / k)) / (device["slope"] * ut)

    # mirror chain to the delivered tail
    mirror = point["mirror"]
    gain = interpolate(current, mirror["core"], mirror["tail"], "mirror chain") / (TAIL_UNITS * current)
    tail = TAIL_UNITS * current * gain

    # bench pair at half the tail, its own slope factor at its source voltage
    pair = point["pair"]
    pair_fit = fit_gm_factor(np.asarray(pair["tail"]) / 2, pair["gm"], ut, PAIR_UNITS,
                             tail / 2 / 1.25, tail / 2 * 1.25)
    pair_ic = tail / 2 / (PAIR_UNITS * pair_fit["specific"])
    gm = tail / 2 * float(ekv_gm_factor(pair_ic)) / (pair_fit["slope"] * ut)

    square_law = square_law_gm(k, resistance)
    return {
        "gm_ms":              1e3 * gm,
        "square_law_unit_ms": 1e3 * square_law,
        "body_term":          1.0 / (1.0 + body),
        "inversion_term":     unit_gm * (1.0 + body) / square_law,
        "pair_term":          gm / (PAIR_UNITS * unit_gm),
        "mirror_gain":        gain,
        "resistance_ohm":     resistance,
        "switch_on_ohm":      point["switch_on_ohm"] if range_name == "full_rate" else 0.0,
        "low_switch_on_ohm":  0.0 if range_name == "quarter_rate" else point["low_switch_on_ohm"],
        "leakage_na":         1e9 * mid_leakage,
        "low_leakage_na":     1e9 * low_leakage,
        "k":                  k,
        "body":               body,
        "slope":              device["slope"],
        "unit_ic":            ic,
        "unit_gm_ms":         1e3 * unit_gm,
        "wide_gm_ms":         1e3 * wide_gm,
        "core_ua":            1e6 * current,
        "tail_ua":            1e6 * tail,
    }


# ============================================================================
# Tail noise at one frequency
# ============================================================================

def tail_noise(parameters, temp_c, frequency):
    """Tail current noise density in A/rtHz, full-rate, thermal terms only.

    The core is a loop of gain T = Gw/gm1, where Gw is the wide branch's
    transconductance degenerated by R. Noise in its pMOS diode reaches pg
    with gain 1/(1 - T), and noise in the unit branch with T/(1 - T). The
    reference copy and diode add their own, and the filter passes all of it,
    with the filter resistor's own noise, to the sink gate. The sink adds its
    channel noise unfiltered. Channel noise is 4kT(2/3)gm at every inversion
    level, and flicker noise is left out.
    """
    point = parameters["temperatures"].get(_key(temp_c))
    if point is None:
        raise ModelError(f"no block simulation at {temp_c} C")
    terms = replica_gm(parameters, temp_c, "full_rate")
    current = terms["core_ua"] * 1e-6
    mirror = point["mirror"]
    sink_gm = interpolate(current, mirror["core"], mirror["sink_gm"], "sink gm")
    diode_gm = interpolate(current, mirror["core"], mirror["diode_gm"], "reference diode gm")
    pmos_gm = interpolate(current, mirror["core"], mirror["copy_gm"], "reference copy gm")
    unit_gm = terms["unit_gm_ms"] * 1e-3
    wide_gm = terms["wide_gm_ms"] * 1e-3
    body, resistance = terms["body"], terms["resistance_ohm"]

    # core loop
    four_kt = 4 * BOLTZMANN * (temp_c + KELVIN)
    gamma = 2.0 / 3.0
    degeneration = 1.0 + (1.0 + body) * wide_gm * resistance
    wide_transconductance = wide_gm / degeneration
    loop_gain = wide_transconductance / unit_gm
    if not 0 < loop_gain < 1:
        raise ModelError(f"core loop gain {loop_gain:.3f} outside 0 to 1")
    unit_branch = four_kt * gamma * (pmos_gm + unit_gm)
    wide_branch = (four_kt * gamma * wide_gm / degeneration ** 2
                   + ((1.0 + body) * wide_transconductance) ** 2 * four_kt * resistance)
    pmos_diode = four_kt * gamma * pmos_gm
    core = (loop_gain ** 2 * unit_branch + pmos_diode + wide_branch) / (1.0 - loop_gain) ** 2

    # reference branch, filter and sink
    reference = (core + four_kt * gamma * (pmos_gm + diode_gm)) / diode_gm ** 2
    filtered = 1.0 / (1.0 + (frequency / point["filter_pole_hz"]) ** 2)
    gate = (reference + four_kt * point["filter_ohm"]) * filtered
    return math.sqrt(sink_gm ** 2 * gate + four_kt * gamma * sink_gm)


# ============================================================================
# Start-up time
# ============================================================================

def startup_time(parameters, ramp, vdd, threshold=1.08):
    """Time from vdd passing threshold until the tail is within 5%.

    The core is live once the supply reaches live_supply. The tail then
    follows within the start-up release time, because the bypass holds the
    filter shorted until then. A ramp that ends below threshold is timed from
    its end.
    """
    live_supply = parameters["live_supply"]
    release = parameters["release_time"]
    if ramp <= 0:
        raise ModelError("a supply ramp needs a positive duration")
    crossing = ramp * min(threshold / vdd, 1.0)
    live = ramp * min(live_supply / vdd, 1.0) + release
    return max(0.0, live - crossing)


# ============================================================================
# Agreement with the transistors
# ============================================================================

def error_pct(model, reference):
    """Signed-safe relative error, so a factor of 2 or a sign flip shows."""
    if reference == 0 or not math.isfinite(reference) or not math.isfinite(model):
        raise ModelError(f"no error against a reference of {reference} (model {model})")
    return 100.0 * abs(model - reference) / abs(reference)


def worst_error(pairs):
    """Largest error over (model, reference) pairs, with its index."""
    if not pairs:
        raise ModelError("no reference values to compare with")
    errors = [error_pct(model, reference) for model, reference in pairs]
    index = max(range(len(errors)), key=errors.__getitem__)
    return errors[index], index


# ============================================================================
# Parameter file
# ============================================================================

def _key(temp_c):
    return f"{float(temp_c):g}"


REQUIRED = ["switch_on_ohm", "low_switch_on_ohm", "unit", "wide_at", "leakage", "mirror",
            "pair", "filter_ohm", "filter_pole_hz"]
STRING   = ["string_upper", "string_middle", "string_lower"]


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    for key in ("corner", *STRING, "temperatures", "live_supply", "release_time"):
        if key not in parameters:
            raise ModelError(f"{path}: no '{key}'")
    for temp, point in parameters["temperatures"].items():
        missing = [key for key in REQUIRED if key not in point]
        if missing:
            raise ModelError(f"{path}: {temp} C lacks {', '.join(missing)}")
    return parameters


def main(argv):
    if len(argv) != 1:
        print("usage: gondola_bias_model.py PARAMETERS.json", file=sys.stderr)
        return 2
    try:
        parameters = load_parameters(argv[0])
        for temp in sorted(parameters["temperatures"], key=float):
            for range_name in RANGES:
                terms = replica_gm(parameters, float(temp), range_name)
                print(f"{float(temp):6.1f} C {range_name:12s} gm {terms['gm_ms']:.4f} mS  "
                      f"core {terms['core_ua']:.2f} uA")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
