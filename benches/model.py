# ----------------------------------------------------------------------------
# model.py : model bench, block simulations against the transistors
# ----------------------------------------------------------------------------
# Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn cells
# are simulated extracted, as in the row benches.
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import gondola_bias_model as model  # noqa: E402

TEMPERATURES = [-40, 0, 27, 65, 105]
NOISE_HZ     = 1e6
RAMPS        = {"1us": 1e-6, "1ms": 1e-3, "10ms": 10e-3}
DECK_MINUTES = 10
WORKERS      = 3                 # block and reference decks run side by side
OSDI         = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE       = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class BenchError(Exception):
    pass


# ============================================================================
# Simulation
# ============================================================================

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return {name: os.environ[name] for name in names}


def spiceinit(env):
    """The kit's compiled models, for decks run outside signoff's own folder."""
    osdi = Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise BenchError(f"no compiled model {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def simulate(env, name, body, temp_c, extra=()):
    """Run one block deck in its own folder and return its printed figures."""
    folder = Path(env["SIGNOFF_DIR"]) / f"{name}_{temp_c:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(env))
    lines = [f"Gondola-Bias model block {name}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'circuits/gondola_bias.spice'}",
             f".include {ROOT / 'benches/cml_load.spice'}",
             f".include {ROOT / 'benches/model' / body}",
             *extra,
             f".temp {temp_c}",
             ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=60 * DECK_MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} at {temp_c} C ran over {DECK_MINUTES} minutes") from None
    (folder / "run.log").write_text(run.stdout + run.stderr)
    failed = re.search(r"^.*(error|simulation interrupted|timestep too small).*$",
                       run.stdout + run.stderr, re.I | re.M)
    if run.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit {run.returncode}"
        raise BenchError(f"{name} at {temp_c} C: {reason} (see {folder / 'run.log'})")
    return folder, {key: float(value) for key, value in FIGURE.findall(run.stdout)}


def figure(figures, key, where):
    if key not in figures or not math.isfinite(figures[key]):
        raise BenchError(f"{where}: no figure {key}")
    return figures[key]


def table(path, columns):
    """Columns of a wrdata file by name, the sweep first."""
    if not path.is_file():
        raise BenchError(f"no simulation output {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: garbled ({error})") from None
    if data.shape[0] < 5 or data.shape[1] != len(header):
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(header)} names")
    result = {"sweep": data[:, 0]}
    for column in columns:
        if column not in header:
            raise BenchError(f"{path}: no column {column}")
        result[column] = data[:, header.index(column)]
    return result


# ============================================================================
# Block parameters
# ============================================================================

def rising(x, y):
    """x against y where y rises, for interpolation by current."""
    keep = np.concatenate([[True], np.diff(y) > 0])
    return x[keep].tolist(), y[keep].tolist()


def blocks(env, temp_c):
    folder, core = simulate(env, "core", "core.sp", temp_c)
    point = {"r_upper": figure(core, "r_upper", "core"), "r_lower": figure(core, "r_lower", "core")}
    wide_at = {}
    for level in ("0", "0.05", "0.1", "0.15"):
        sweep = table(folder / f"core_devices_at_{level}", ["unit_current", "wide_current"])
        gate, current = rising(sweep["sweep"], sweep["wide_current"])
        wide_at[level] = {"gate": gate, "current": current}
        if level == "0":
            gate, current = rising(sweep["sweep"], sweep["unit_current"])
            point["unit"] = {"gate": gate, "current": current}
    point["wide_at"] = wide_at

    folder, switch = simulate(env, "range", "range.sp", temp_c)
    point["switch_on_ohm"] = figure(switch, "switch_on_ohm", "range")
    leakage = table(folder / "range_leakage", ["leakage"])
    point["leakage"] = {"tap": leakage["sweep"].tolist(), "current": leakage["leakage"].tolist()}

    folder, tail = simulate(env, "tail", "tail.sp", temp_c)
    mirror = table(folder / "tail_mirror", ["tail_current", "sink_gm", "diode_gm", "copy_gm"])
    point["mirror"] = {"core": mirror["sweep"].tolist(),
                       "tail": np.abs(mirror["tail_current"]).tolist(),
                       "sink_gm": mirror["sink_gm"].tolist(),
                       "diode_gm": mirror["diode_gm"].tolist(),
                       "copy_gm": np.abs(mirror["copy_gm"]).tolist()}
    point["filter_ohm"] = figure(tail, "filter_ohm", "tail")
    point["filter_pole_hz"] = figure(tail, "filter_pole_hz", "tail")

    folder, _ = simulate(env, "pair", "pair.sp", temp_c)
    pair = table(folder / "pair_gm", ["device_gm"])
    point["pair"] = {"tail": pair["sweep"].tolist(), "gm": pair["device_gm"].tolist()}
    return point


def parameters(env):
    own_temp = float(env["SIGNOFF_TEMP"])
    with ThreadPoolExecutor(WORKERS) as pool:
        started = pool.submit(simulate, env, "startup", "startup.sp", own_temp)
        points = dict(zip([f"{temp:g}" for temp in TEMPERATURES],
                          pool.map(lambda temp: blocks(env, temp), TEMPERATURES)))
        _, startup = started.result()
    temps = [float(key) for key in points]
    result = {
        "corner": env["SIGNOFF_CORNER"],
        "vdd": float(env["SIGNOFF_VDD"]),
        "string_upper": model.fit_temperature_coefficients(temps, [p["r_upper"] for p in points.values()]),
        "string_lower": model.fit_temperature_coefficients(temps, [p["r_lower"] for p in points.values()]),
        "temperatures": points,
    }
    live_supply = figure(startup, "live_supply", "startup")
    settle_time = figure(startup, "settle_time", "startup")
    result["live_supply"] = live_supply
    result["release_time"] = settle_time - 1e-6 * min(live_supply / result["vdd"], 1.0)
    result["startup_temp"] = own_temp
    return result


# ============================================================================
# Transistor reference
# ============================================================================

def reference(env, temp_c, full_rate):
    name = "reference_full_rate" if full_rate else "reference_low_power"
    _, figures = simulate(env, name, "reference.sp", temp_c, [f".param full_rate = {int(full_rate)}"])
    if figure(figures, "settled_pct", name) > 0.1:
        raise BenchError(f"{name} at {temp_c} C: the tail is still moving ({figures['settled_pct']:.3f}%)")
    return figure(figures, "device_gm_ms", name), abs(figure(figures, "tail_current", name)) * 1e6


# ============================================================================
# Bench
# ============================================================================

def main():
    try:
        env = environment()
        own_temp = float(env["SIGNOFF_TEMP"])
        if own_temp not in TEMPERATURES:
            raise BenchError(f"the corner's temperature {own_temp:g} C is not in the sweep")
        folder = Path(env["SIGNOFF_DIR"])
        params = parameters(env)
        (folder / "model_parameters.json").write_text(json.dumps(params, indent=1))
        params = model.load_parameters(folder / "model_parameters.json")

        cases = [(temp, full_rate) for temp in TEMPERATURES for full_rate in (True, False)]
        with ThreadPoolExecutor(WORKERS) as pool:
            measured = list(pool.map(lambda case: reference(env, *case), cases))

        rows, pairs = [], []
        for (temp, full_rate), (measured_gm, measured_tail) in zip(cases, measured):
            predicted = model.replica_gm(params, temp, full_rate)
            pairs.append((predicted["gm_ms"], measured_gm))
            rows.append((temp, "full_rate" if full_rate else "low_power", predicted, measured_gm, measured_tail))
        worst, index = model.worst_error(pairs)

        with open(folder / "model_sweep.csv", "w") as sweep:
            sweep.write("temp_c,range,model_gm_ms,transistor_gm_ms,error_pct,model_tail_ua,transistor_tail_ua,"
                        "square_law_unit_ms,body_term,inversion_term,pair_term,mirror_gain,resistance_ohm\n")
            for temp, mode, predicted, measured_gm, measured_tail in rows:
                sweep.write(f"{temp},{mode},{predicted['gm_ms']:.5f},{measured_gm:.5f},"
                            f"{model.error_pct(predicted['gm_ms'], measured_gm):.3f},"
                            f"{predicted['tail_ua']:.2f},{measured_tail:.2f},"
                            f"{predicted['square_law_unit_ms']:.5f},{predicted['body_term']:.4f},"
                            f"{predicted['inversion_term']:.4f},{predicted['pair_term']:.4f},"
                            f"{predicted['mirror_gain']:.4f},{predicted['resistance_ohm']:.1f}\n")
                print(f"sweep {temp:5g} C {mode:9s} model {predicted['gm_ms']:.4f} mS "
                      f"transistors {measured_gm:.4f} mS")

        own = {mode: model.replica_gm(params, own_temp, mode) for mode in (True, False)}
        noise = model.tail_noise(params, own_temp, NOISE_HZ)

        worst_temp, worst_mode = rows[index][0], rows[index][1]
        print(f"worst error at {worst_temp:g} C, {worst_mode}")
        print(f"gm_full_rate_ms = {own[True]['gm_ms']:.6f}")
        print(f"gm_low_power_ms = {own[False]['gm_ms']:.6f}")
        print(f"gm_ratio = {own[True]['gm_ms'] / own[False]['gm_ms']:.6f}")
        print(f"tail_noise_pa = {noise * 1e12:.4f}")
        for label, ramp in RAMPS.items():
            print(f"startup_{label}_us = {1e6 * model.startup_time(params, ramp, params['vdd']):.4f}")
        print(f"gm_error_pct = {worst:.4f}")
    except (BenchError, model.ModelError) as error:
        print(f"Error: model bench: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
