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
LIVE_PCT     = 5                 # reference tail against the model's
PINS         = {"full_rate": (1, 0), "low_power": (0, 0), "quarter_rate": (0, 1)}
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
    point = {f"r_{part}": figure(core, f"r_{part}", "core") for part in ("upper", "middle", "lower")}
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
    point["low_switch_on_ohm"] = figure(switch, "low_switch_on_ohm", "range")
    leakage = table(folder / "range_leakage", ["leakage", "low_leakage"])
    point["leakage"] = {"tap": leakage["sweep"].tolist(), "switch": leakage["leakage"].tolist(),
                        "low_switch": leakage["low_leakage"].tolist()}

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


def parameters(env, startup, points):
    own_temp = float(env["SIGNOFF_TEMP"])
    temps = [float(key) for key in points]
    result = {
        "corner": env["SIGNOFF_CORNER"],
        "vdd": float(env["SIGNOFF_VDD"]),
        "temperatures": points,
    }
    for part in ("upper", "middle", "lower"):
        values = [point[f"r_{part}"] for point in points.values()]
        result[f"string_{part}"] = model.fit_temperature_coefficients(temps, values)
    live_supply = figure(startup, "live_supply", "startup")
    settle_time = figure(startup, "settle_time", "startup")
    result["live_supply"] = live_supply
    result["release_time"] = settle_time - 1e-6 * min(live_supply / result["vdd"], 1.0)
    result["startup_temp"] = own_temp
    return result


# ============================================================================
# Transistor reference
# ============================================================================

def reference(env, temp_c, range_name):
    name = f"reference_{range_name}"
    full_rate, quarter = PINS[range_name]
    _, figures = simulate(env, name, "reference.sp", temp_c,
                          [f".param full_rate = {full_rate}", f".param quarter = {quarter}"])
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

        # one queue for every deck, the long start-up deck first
        # A failed deck drops the decks still queued, so the error is not held
        # back until every reference has run.
        cases = [(temp, range_name) for temp in TEMPERATURES for range_name in model.RANGES]
        with ThreadPoolExecutor(WORKERS) as pool:
            try:
                started = pool.submit(simulate, env, "startup", "startup.sp", own_temp)
                points = {f"{temp:g}": pool.submit(blocks, env, temp) for temp in TEMPERATURES}
                references = [pool.submit(reference, env, *case) for case in cases]
                params = parameters(env, started.result()[1],
                                    {key: job.result() for key, job in points.items()})
                measured = [job.result() for job in references]
            except BaseException:
                pool.shutdown(wait=False, cancel_futures=True)
                raise
        (folder / "model_parameters.json").write_text(json.dumps(params, indent=1))
        params = model.load_parameters(folder / "model_parameters.json")

        # The reference starts held near the live point rather than from the
        # supply ramp, so its tail must be the live one that the model
        # predicts from the blocks.
        rows = []
        for (temp, range_name), (measured_gm, measured_tail) in zip(cases, measured):
            predicted = model.replica_gm(params, temp, range_name)
            if abs(measured_tail - predicted["tail_ua"]) > LIVE_PCT/100*predicted["tail_ua"]:
                raise BenchError(f"reference_{range_name} at {temp:g} C: tail {measured_tail:.2f} uA is not "
                                 f"the live {predicted['tail_ua']:.2f} uA")
            rows.append((temp, range_name, predicted, measured_gm, measured_tail))

        # the specification's row covers the two original ranges, quarter-rate has its own
        original = [row for row in rows if row[1] != "quarter_rate"]
        quarter = [row for row in rows if row[1] == "quarter_rate"]
        worst, index = model.worst_error([(row[2]["gm_ms"], row[3]) for row in original])
        worst_quarter, index_quarter = model.worst_error([(row[2]["gm_ms"], row[3]) for row in quarter])

        with open(folder / "model_sweep.csv", "w") as sweep:
            sweep.write("temp_c,range,model_gm_ms,transistor_gm_ms,error_pct,model_tail_ua,transistor_tail_ua,"
                        "square_law_unit_ms,body_term,inversion_term,pair_term,mirror_gain,resistance_ohm,"
                        "unit_ic,leakage_na,low_leakage_na\n")
            for temp, mode, predicted, measured_gm, measured_tail in rows:
                sweep.write(f"{temp},{mode},{predicted['gm_ms']:.5f},{measured_gm:.5f},"
                            f"{model.error_pct(predicted['gm_ms'], measured_gm):.3f},"
                            f"{predicted['tail_ua']:.2f},{measured_tail:.2f},"
                            f"{predicted['square_law_unit_ms']:.5f},{predicted['body_term']:.4f},"
                            f"{predicted['inversion_term']:.4f},{predicted['pair_term']:.4f},"
                            f"{predicted['mirror_gain']:.4f},{predicted['resistance_ohm']:.1f},"
                            f"{predicted['unit_ic']:.4f},{predicted['leakage_na']:.3f},"
                            f"{predicted['low_leakage_na']:.3f}\n")
                print(f"sweep {temp:5g} C {mode:12s} model {predicted['gm_ms']:.4f} mS "
                      f"transistors {measured_gm:.4f} mS")

        own = {mode: model.replica_gm(params, own_temp, mode)["gm_ms"] for mode in model.RANGES}
        noise = model.tail_noise(params, own_temp, NOISE_HZ)

        print(f"worst error at {original[index][0]:g} C, {original[index][1]}")
        print(f"worst quarter-rate error at {quarter[index_quarter][0]:g} C")
        print(f"gm_full_rate_ms = {own['full_rate']:.6f}")
        print(f"gm_low_power_ms = {own['low_power']:.6f}")
        print(f"gm_quarter_rate_ms = {own['quarter_rate']:.6f}")
        print(f"gm_ratio = {own['full_rate'] / own['low_power']:.6f}")
        print(f"gm_ratio_quarter = {own['full_rate'] / own['quarter_rate']:.6f}")
        print(f"tail_noise_pa = {noise * 1e12:.4f}")
        for label, ramp in RAMPS.items():
            print(f"startup_{label}_us = {1e6 * model.startup_time(params, ramp, params['vdd']):.4f}")
        print(f"gm_error_pct = {worst:.4f}")
        print(f"gm_error_quarter_pct = {worst_quarter:.4f}")
    except (BenchError, model.ModelError) as error:
        print(f"Error: model bench: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
