# ----------------------------------------------------------------------------
# test_model.py : known answers of the Python model and its bench
# ----------------------------------------------------------------------------
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import gondola_bias_model as model  # noqa: E402
import model as bench               # noqa: E402

UT = model.thermal_voltage(27.0)


# ============================================================================
# Square law and its limits
# ============================================================================

def test_square_law_known_answers():
    assert model.square_law_gm(4, 1e3) == pytest.approx(1e-3, rel=1e-12)
    assert model.square_law_gm(8, 1e3) * 1e3 == pytest.approx(1.2929, abs=1e-4)


def test_square_law_refuses_nonsense():
    with pytest.raises(model.ModelError):
        model.square_law_gm(1, 1e3)
    with pytest.raises(model.ModelError):
        model.square_law_gm(8, -1e3)


def loop_gm_times_r(specific, body, k=8, resistance=5e3, slope=1.3):
    device = {"slope": slope, "specific": specific}
    current, ic = model.solve_core(device, k, body, resistance, UT)
    return current * float(model.ekv_gm_factor(ic)) / (slope * UT) * resistance


def test_loop_reaches_square_law_in_strong_inversion():
    assert loop_gm_times_r(1e-8, 0.0) == pytest.approx(2 * (1 - 1 / math.sqrt(8)), rel=0.01)
    assert loop_gm_times_r(1e-8, 0.0, k=4) == pytest.approx(1.0, rel=0.01)


def test_body_effect_divides_by_one_plus_m():
    assert loop_gm_times_r(1e-8, 0.2) == pytest.approx(2 * (1 - 1 / math.sqrt(8)) / 1.2, rel=0.01)


def test_loop_reaches_ln_k_in_weak_inversion():
    assert loop_gm_times_r(1e-2, 0.0) == pytest.approx(math.log(8), rel=0.01)


def test_ekv_voltage_inverts_current():
    for v in (-8.0, 0.0, 3.0, 20.0):
        assert float(model.ekv_voltage(model.ekv_current(v))) == pytest.approx(v, abs=1e-9)


# ============================================================================
# Fits
# ============================================================================

def synthetic_device(threshold=0.3, slope=1.25, specific=2e-6, source=0.0, body=0.0):
    gate = np.arange(0.0, 0.9, 0.002)
    pinch = (gate - threshold - (1 + body) * source) / (slope * UT)
    return gate, specific * model.ekv_current(pinch)


def test_fit_ekv_recovers_its_parameters():
    gate, current = synthetic_device()
    fit = model.fit_ekv(gate, current, UT, 1e-6, 40e-6)
    assert fit["slope"] == pytest.approx(1.25, rel=0.005)
    assert fit["specific"] == pytest.approx(2e-6, rel=0.02)
    assert fit["threshold"] == pytest.approx(0.3, abs=1e-3)


def test_fit_ekv_needs_points():
    gate, current = synthetic_device()
    with pytest.raises(model.ModelError):
        model.fit_ekv(gate, current, UT, 1.0, 2.0)


def test_fit_gm_factor_recovers_its_parameters():
    current = np.linspace(50e-6, 600e-6, 100)
    ic = current / (8 * 3e-6)
    gm = current * model.ekv_gm_factor(ic) / (1.2 * UT)
    fit = model.fit_gm_factor(current, gm, UT, 8, 100e-6, 500e-6)
    assert fit["slope"] == pytest.approx(1.2, rel=0.01)
    assert fit["specific"] == pytest.approx(3e-6, rel=0.03)


def test_temperature_coefficients_recovered():
    temps = [-40, 0, 27, 60, 105]
    values = [1e3 * (1 + 170e-6 * (t - 27) + 1e-6 * (t - 27) ** 2) for t in temps]
    fit = model.fit_temperature_coefficients(temps, values)
    assert fit["nominal"] == pytest.approx(1e3)
    assert fit["tc1"] == pytest.approx(170e-6, rel=1e-6)
    assert fit["tc2"] == pytest.approx(1e-6, rel=1e-6)
    assert model.resistance_at(fit, 105) == pytest.approx(values[-1])


def test_interpolation_outside_the_simulation_fails():
    with pytest.raises(model.ModelError):
        model.interpolate(2.0, [0.0, 1.0], [0.0, 1.0], "test")


# ============================================================================
# Whole model on synthetic blocks
# ============================================================================

def synthetic_parameters(body=0.1, k=8, specific=2e-6, leakage_ohm=math.inf):
    """Blocks that follow the EKV model exactly, with an ideal mirror.

    Each switch leaks as a resistor of leakage_ohm when off.
    """
    unit_gate, unit_current = synthetic_device(specific=specific)
    wide_at = {}
    for level in ("0", "0.05", "0.1", "0.15"):
        gate, current = synthetic_device(specific=specific, source=float(level), body=body)
        wide_at[level] = {"gate": gate.tolist(), "current": (k * current).tolist()}
    core = np.geomspace(0.5e-6, 150e-6, 300)
    pair_tail = np.geomspace(2e-6, 1.5e-3, 600)
    pair_gm = pair_tail / 2 * model.ekv_gm_factor(pair_tail / 2 / (3 * 2e-6)) / (1.25 * UT)
    tap = np.linspace(0.0, 0.2, 41)
    point = {
        "switch_on_ohm": 10.0,
        "low_switch_on_ohm": 12.0,
        "unit": {"gate": unit_gate.tolist(), "current": unit_current.tolist()},
        "wide_at": wide_at,
        "leakage": {"tap": tap.tolist(), "switch": (tap / leakage_ohm).tolist(),
                    "low_switch": (tap / leakage_ohm).tolist()},
        "mirror": {"core": core.tolist(), "tail": (6 * core).tolist(),
                   "sink_gm": (core * 250).tolist(), "diode_gm": (core * 16).tolist(),
                   "copy_gm": (core * 10).tolist()},
        "pair": {"tail": pair_tail.tolist(), "gm": pair_gm.tolist()},
        "filter_ohm": 40e3,
        "filter_pole_hz": 150e3,
    }
    return {"corner": "tt", "vdd": 1.2,
            "string_upper":  {"nominal": 5e3, "tc1": 0.0, "tc2": 0.0},
            "string_middle": {"nominal": 6e3, "tc1": 0.0, "tc2": 0.0},
            "string_lower":  {"nominal": 13e3, "tc1": 0.0, "tc2": 0.0},
            "temperatures": {"27": point}, "live_supply": 0.8, "release_time": 1e-6}


def test_replica_gm_matches_the_loop_on_ideal_blocks():
    parameters = synthetic_parameters()
    terms = model.replica_gm(parameters, 27, "full_rate")
    device = {"slope": 1.25, "specific": 2e-6}
    below = model.parallel(10.0, 6e3 + model.parallel(12.0, 13e3))
    current, ic = model.solve_core(device, 8, 0.1, 5e3 + below, UT)
    unit_gm = current * float(model.ekv_gm_factor(ic)) / (1.25 * UT)
    assert terms["k"] == pytest.approx(8, rel=1e-3)
    assert terms["body"] == pytest.approx(0.1, rel=0.02)
    assert terms["core_ua"] == pytest.approx(current * 1e6, rel=0.005)
    assert terms["mirror_gain"] == pytest.approx(1.0, rel=1e-3)
    assert terms["tail_ua"] == pytest.approx(6 * current * 1e6, rel=0.005)
    assert terms["gm_ms"] == pytest.approx(3e3 * unit_gm, rel=0.005)
    assert terms["pair_term"] == pytest.approx(1.0, rel=0.005)


def test_k_is_taken_at_the_wide_branch_gate():
    point = synthetic_parameters()["temperatures"]["27"]
    gate = np.asarray(point["unit"]["gate"])
    unit_current = np.asarray(point["unit"]["current"])
    point["wide_at"]["0"]["current"] = ((7 + gate) * unit_current).tolist()
    wide_gate = model.interpolate(50e-6, point["wide_at"]["0"]["current"], gate, "test")
    assert model.ratio_k(point, 50e-6) == pytest.approx(7 + wide_gate, rel=1e-3)
    unit_gate = model.interpolate(50e-6, unit_current, gate, "test")
    assert unit_gate - wide_gate > 0.05


def test_each_range_uses_its_own_string():
    parameters = synthetic_parameters()
    full = model.replica_gm(parameters, 27, "full_rate")
    low = model.replica_gm(parameters, 27, "low_power")
    quarter = model.replica_gm(parameters, 27, "quarter_rate")
    assert full["resistance_ohm"] == pytest.approx(5e3 + 10.0, abs=0.1)
    assert low["resistance_ohm"] == pytest.approx(11e3 + model.parallel(12.0, 13e3))
    assert quarter["resistance_ohm"] == pytest.approx(24e3)
    assert 1.5 < full["gm_ms"] / low["gm_ms"] < 2.2
    assert 3.0 < full["gm_ms"] / quarter["gm_ms"] < 4.5


def test_unknown_range_or_temperature_fails():
    with pytest.raises(model.ModelError):
        model.replica_gm(synthetic_parameters(), 105, "full_rate")
    with pytest.raises(model.ModelError, match="no range"):
        model.replica_gm(synthetic_parameters(), 27, "half_rate")


# ============================================================================
# Quarter-rate
# ============================================================================

def test_quarter_rate_tends_to_ln_k_in_weak_inversion():
    # a specific current far above the core current puts every range in weak inversion
    body, k = 0.1, 8
    terms = model.replica_gm(synthetic_parameters(body=body, k=k, specific=1e-3), 27, "quarter_rate")
    resistance = terms["resistance_ohm"]
    assert terms["unit_ic"] < 0.01
    assert terms["unit_gm_ms"] * 1e-3 * resistance == pytest.approx(math.log(k) / (1 + body), rel=0.02)
    assert terms["core_ua"] * 1e-6 * resistance == pytest.approx(1.25 * UT * math.log(k) / (1 + body), rel=0.02)


def test_inversion_term_rises_toward_quarter_rate():
    parameters = synthetic_parameters()
    terms = [model.replica_gm(parameters, 27, name) for name in model.RANGES]
    inversion = [term["inversion_term"] for term in terms]
    assert inversion[0] < inversion[1] < inversion[2]
    assert terms[2]["unit_ic"] < terms[1]["unit_ic"] < terms[0]["unit_ic"]
    # gm*R times (1 + m) lies between the square law and ln K
    gm_times_r = terms[2]["unit_gm_ms"] * 1e-3 * terms[2]["resistance_ohm"] * (1 + terms[2]["body"])
    assert 2 * (1 - 1 / math.sqrt(8)) < gm_times_r < math.log(8)


def test_leakage_of_both_switches_matches_a_resistor_network():
    leakage_ohm = 2e6
    parameters = synthetic_parameters(leakage_ohm=leakage_ohm)
    point = parameters["temperatures"]["27"]
    parts = model.string_parts(parameters, 27)
    resistance, mid_leakage, low_leakage = model.string_resistance(parts, point, "quarter_rate", 7e-6)
    below = model.parallel(6e3 + model.parallel(13e3, leakage_ohm), leakage_ohm)
    assert resistance == pytest.approx(5e3 + below, rel=1e-9)
    mid_tap = 7e-6 * below
    assert mid_leakage == pytest.approx(mid_tap / leakage_ohm, rel=1e-6)
    low_tap = (7e-6 - mid_leakage) * model.parallel(13e3, leakage_ohm)
    assert low_leakage == pytest.approx(low_tap / leakage_ohm, rel=1e-6)


def test_leakage_raises_quarter_rate_gm():
    tight = model.replica_gm(synthetic_parameters(), 27, "quarter_rate")
    leaky = model.replica_gm(synthetic_parameters(leakage_ohm=2e6), 27, "quarter_rate")
    full = model.replica_gm(synthetic_parameters(leakage_ohm=2e6), 27, "full_rate")
    assert tight["leakage_na"] == 0.0 and tight["low_leakage_na"] == 0.0
    assert leaky["leakage_na"] > 0.0 and leaky["low_leakage_na"] > 0.0
    assert leaky["resistance_ohm"] < tight["resistance_ohm"]
    assert leaky["gm_ms"] > tight["gm_ms"]
    assert full["leakage_na"] == 0.0


def test_startup_time_of_slow_ramps_is_zero():
    parameters = synthetic_parameters()
    assert model.startup_time(parameters, 1e-6, 1.2) == pytest.approx(1e-6 * (0.8 - 1.08) / 1.2 + 1e-6)
    assert model.startup_time(parameters, 10e-3, 1.2) == 0.0
    with pytest.raises(model.ModelError):
        model.startup_time(parameters, 0.0, 1.2)


def test_tail_noise_grows_with_the_filter_resistor():
    parameters = synthetic_parameters()
    base = model.tail_noise(parameters, 27, 1e6)
    parameters["temperatures"]["27"]["filter_ohm"] = 160e3
    assert model.tail_noise(parameters, 27, 1e6) > base


# ============================================================================
# Agreement figure
# ============================================================================

def test_error_catches_factor_of_two_and_sign():
    assert model.error_pct(2.0, 1.0) == pytest.approx(100.0)
    assert model.error_pct(0.5, 1.0) == pytest.approx(50.0)
    assert model.error_pct(-1.0, 1.0) == pytest.approx(200.0)


def test_worst_error_in_both_orders():
    pairs = [(1.00, 1.0), (1.02, 1.0), (0.99, 1.0)]
    assert model.worst_error(pairs) == (pytest.approx(2.0), 1)
    assert model.worst_error(pairs[::-1]) == (pytest.approx(2.0), 1)
    assert model.worst_error([(1.0, 1.0), (0.97, 1.0)])[0] == pytest.approx(3.0)
    assert model.worst_error([(0.97, 1.0), (1.0, 1.0)])[0] == pytest.approx(3.0)


def test_worst_error_needs_values():
    with pytest.raises(model.ModelError):
        model.worst_error([])
    with pytest.raises(model.ModelError):
        model.error_pct(1.0, 0.0)
    with pytest.raises(model.ModelError):
        model.error_pct(float("nan"), 1.0)


# ============================================================================
# Missing or garbled inputs
# ============================================================================

def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ModelError, match="no parameter file"):
        model.load_parameters(tmp_path / "absent.json")
    assert model.main([str(tmp_path / "absent.json")]) == 1


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text("{ corner: tt")
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load_parameters(path)


def test_parameter_file_without_a_block(tmp_path):
    parameters = synthetic_parameters()
    del parameters["temperatures"]["27"]["mirror"]
    path = tmp_path / "partial.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(model.ModelError, match="mirror"):
        model.load_parameters(path)


def test_simulation_output_missing_or_garbled(tmp_path):
    with pytest.raises(bench.BenchError, match="no simulation output"):
        bench.table(tmp_path / "absent", ["unit_current"])
    garbled = tmp_path / "garbled"
    garbled.write_text(" v-sweep unit_current\n 0.1 1e-6\n 0.2 nonsense\n")
    with pytest.raises(bench.BenchError):
        bench.table(garbled, ["unit_current"])
    short = tmp_path / "short"
    short.write_text(" v-sweep unit_current\n" + "".join(f" {i} {i}\n" for i in range(10)))
    with pytest.raises(bench.BenchError, match="no column"):
        bench.table(short, ["wide_current"])


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="no figure"):
        bench.figure({"r_upper": 5e3}, "r_lower", "core")
    with pytest.raises(bench.BenchError, match="no figure"):
        bench.figure({"r_lower": float("nan")}, "r_lower", "core")


def test_bench_without_its_environment_prints_no_figure(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    out = capsys.readouterr().out
    assert "Error: model bench" in out
    assert "gm_error_pct" not in out
