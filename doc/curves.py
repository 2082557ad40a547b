#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# curves.py : datasheet curves from the runs of make curves
# ----------------------------------------------------------------------------
# Every input is read and checked before anything is drawn, and a missing or
# unreadable file or value stops the script with exit status 1.
import argparse
import csv
import datetime
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = ["tt", "mos_slow", "mos_fast"]
TEMPS = [-40.0, 0.0, 27.0, 65.0, 105.0]
GM_VDD = 1.2
RANGES = [("full_rate", "full-rate"), ("low_power", "low-power"), ("quarter_rate", "quarter-rate")]

# supply ramp of line.sp
SWEEP = (40e-6, 80e-6)
SWEEP_VDD = (1.08, 1.32)
SUPPLY_POINTS = [1.08, 1.14, 1.20, 1.26, 1.32]

NOISE_SPAN = (1e3, 100e6)
NOISE_POINTS = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]


class Missing(Exception):
    """An input of the curves is missing or cannot be read."""


def need(condition, message):
    if not condition:
        raise Missing(message)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Missing(f"{where}: '{text}' is not a number") from None
    need(math.isfinite(value), f"{where}: '{text}' is not a finite number")
    return value


def read_text(path):
    need(path.is_file(), f"{path} is missing")
    return path.read_text(errors="replace")


def figure(log_path, name):
    """The one value a run printed as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", read_text(log_path))
    need(found, f"{log_path}: no '{name} = ...' line")
    need(len(found) == 1, f"{log_path}: '{name}' printed {len(found)} times")
    return number(found[0], f"{log_path}: {name}")


def no_error(log_path):
    errors = [line for line in read_text(log_path).splitlines() if line.lstrip().startswith("Error")]
    need(not errors, f"{log_path}: {errors[0].strip() if errors else ''}")


def values_csv(spec):
    """Rows of spec/values.csv: (row, where, value)."""
    path = spec / "values.csv"
    text = read_text(path)
    rows = list(csv.DictReader(text.splitlines()))
    need(rows, f"{path} holds no values")
    need({"row", "where", "value"} <= set(rows[0]), f"{path}: columns are {list(rows[0])}")
    return [(row["row"], row["where"], number(row["value"], f"{path}: {row['row']} {row['where']}"))
            for row in rows]


def table(data, columns):
    rows = [columns] + [[str(cell) for cell in row] for row in data]
    widths = [max(len(row[i]) for row in rows) for i in range(len(columns))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_gm_temperature(runs):
    spec = runs / "gm_temperature" / "spec"
    checked = {where: value for row, where, value in values_csv(spec) if row == "gm_full_rate_corners"}
    gm = {}
    for corner in CORNERS:
        for temp in TEMPS:
            where = f"{corner} temp={temp:.1f} vdd={GM_VDD}"
            log = spec / "gm" / where.replace(" ", "_").replace("=", "_") / "run.log"
            no_error(log)
            full = figure(log, "gm_full_rate_ms")
            low = figure(log, "gm_low_power_ms")
            quarter = figure(log, "gm_quarter_rate_ms")
            need(where in checked, f"{spec / 'values.csv'}: no gm_full_rate_corners value at {where}")
            need(abs(checked[where] - full) <= 1e-6 * abs(full),
                 f"{log}: gm_full_rate_ms {full} differs from values.csv {checked[where]}")
            gm[corner, temp] = (full, low, quarter)
    return gm, spec


def read_tail_supply(runs):
    spec = runs / "line" / "spec"
    curves = {}
    changes = {}
    for corner in CORNERS:
        folder = spec / "line" / corner
        log = folder / "run.log"
        no_error(log)
        for key, _ in RANGES:
            changes[corner, key] = figure(log, f"change_{key}_pct")
            path = folder / f"line_{key}.txt"
            vdd, tail = [], []
            for count, line in enumerate(read_text(path).splitlines(), 1):
                words = line.split()
                if not words:
                    continue
                need(len(words) == 4, f"{path}:{count}: {len(words)} columns, not time v(vdd) time i(vtail)")
                t, v, t2, i = (number(word, f"{path}:{count}") for word in words)
                need(t == t2, f"{path}:{count}: the two time columns differ")
                if SWEEP[0] <= t <= SWEEP[1]:
                    vdd.append(v)
                    tail.append(-1e6 * i)
            need(len(vdd) >= 100, f"{path}: only {len(vdd)} points in the supply sweep")
            need(abs(vdd[0] - SWEEP_VDD[0]) < 1e-3 and abs(vdd[-1] - SWEEP_VDD[1]) < 1e-3,
                 f"{path}: the sweep runs {vdd[0]:.4f} V to {vdd[-1]:.4f} V, not "
                 f"{SWEEP_VDD[0]} V to {SWEEP_VDD[1]} V (did line.sp change?)")
            need(all(b >= a for a, b in zip(vdd, vdd[1:])), f"{path}: the supply falls within the sweep")
            need(all(value > 0 for value in tail), f"{path}: the tail current changes sign")
            curves[corner, key] = (vdd, tail)
    return curves, changes, spec


def read_noise(runs):
    spec = runs / "noise" / "spec"
    folder = spec / "noise_spectrum" / "tt"
    log = folder / "run.log"
    no_error(log)
    tail_ua = figure(log, "tail_ua")
    at_1meg = figure(log, "spectrum_1meg_pa")
    path = folder / "noise_spectrum.txt"
    freq, density = [], []
    for count, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        need(len(words) == 2, f"{path}:{count}: {len(words)} columns, not frequency onoise_spectrum")
        f, n = (number(word, f"{path}:{count}") for word in words)
        need(n > 0, f"{path}:{count}: noise density {n} is not positive")
        freq.append(f)
        density.append(1e12 * n)
    need(len(freq) >= 20, f"{path}: only {len(freq)} points")
    need(freq[0] <= NOISE_SPAN[0] * 1.001 and freq[-1] >= NOISE_SPAN[1] * 0.999,
         f"{path}: spans {freq[0]:g} Hz to {freq[-1]:g} Hz, not {NOISE_SPAN[0]:g} to {NOISE_SPAN[1]:g}")
    need(abs(interpolate_log(freq, density, 1e6) - at_1meg) <= 1e-3 * at_1meg,
         f"{path}: the spectrum at 1 MHz disagrees with the printed spectrum_1meg_pa {at_1meg}")
    return freq, density, tail_ua, spec


MISMATCH = [("gm_mismatch", "gm_full_rate_ms", "full-rate"),
            ("gm_mismatch_quarter", "gm_quarter_rate_ms", "quarter-rate")]


def read_mismatch(runs):
    """Each mismatch sample's replica gm from its run.log, full-rate and quarter-rate;
    values.csv holds only each row's statistic, which the samples must reproduce."""
    spec = runs / "gm_mismatch" / "spec"
    rows = spec_rows()
    folders = {}
    for folder in (spec / "gm").glob("tt_*sample_*"):
        found = re.fullmatch(r"tt_temp_27\.0_vdd_1\.2_sample_(\d+)", folder.name)
        need(found, f"{folder}: not a mismatch sample of tt at 27 C and 1.2 V")
        folders[int(found.group(1))] = folder
    nominal_log = spec / "gm" / "tt_temp_27.0_vdd_1.2" / "run.log"
    no_error(nominal_log)
    result = {}
    for name, vector, label in MISMATCH:
        row = [row for row in rows if row["name"] == name]
        need(len(row) == 1 and "samples" in row[0] and row[0].get("statistic") == "sigma/mean",
             f"no {name} row with samples and sigma/mean in signoff/")
        samples = row[0]["samples"]
        need(sorted(folders)[:samples] == list(range(1, samples + 1)),
             f"{spec / 'gm'}: samples {sorted(folders)}, the row {name} asks for 1 to {samples}")
        values = []
        for index in range(1, samples + 1):
            log = folders[index] / "run.log"
            no_error(log)
            values.append(figure(log, vector))
        statistic = [value for row_name, where, value in values_csv(spec) if row_name == name]
        need(len(statistic) == 1, f"{spec / 'values.csv'}: {len(statistic)} {name} values, not one")
        mean, sigma = sigma_over_mean(values)
        need(abs(sigma / mean - statistic[0]) <= 1e-6 * statistic[0],
             f"{spec}: sigma/mean of the samples' logs {sigma / mean} differs from values.csv {statistic[0]}")
        result[label] = (values, figure(nominal_log, vector))
    return result, spec


def spec_rows():
    rows = []
    for config in ("gondola_bias.limits.toml", "gondola_bias.toml"):
        rows += tomllib.loads((ROOT / "signoff" / config).read_text()).get("spec", [])
    return rows


def interpolate(xs, ys, x):
    need(xs[0] <= x <= xs[-1], f"{x} lies outside {xs[0]}..{xs[-1]}")
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise Missing(f"cannot interpolate at {x}")


def interpolate_log(xs, ys, x):
    return math.exp(interpolate([math.log(v) for v in xs], [math.log(v) for v in ys], math.log(x)))


def run_date(specs):
    """Date of the newest simulation output read."""
    newest = max(path.stat().st_mtime for spec in specs for path in spec.rglob("*") if path.is_file())
    return datetime.date.fromtimestamp(newest).isoformat()


# ----------------------------------------------------------------------------
# Plots and tables
# ----------------------------------------------------------------------------

COLOURS = {"tt": "tab:blue", "mos_slow": "tab:red", "mos_fast": "tab:green"}
CORNER_TEMPS = {"tt": "27 C", "mos_slow": "-40 C", "mos_fast": "105 C"}


def new_figure(columns=1):
    import matplotlib.pyplot as plt
    figure_, axes = plt.subplots(1, columns, figsize=(3 * max(columns, 2), 4), dpi=100)
    return plt, figure_, axes


def save(plt, figure_, path):
    figure_.tight_layout()
    figure_.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure_)
    size = path.stat().st_size
    need(size < 300_000, f"{path} is {size} bytes, over 300 kB")
    return path


def finish_ranges(plt, figure_, axes_row, ylabel, title, path):
    """Shared look of the figures with a panel a range, full-rate first."""
    for axes, (_, label) in zip(axes_row, RANGES):
        axes.set_title(label, fontsize=9)
        axes.grid(True, alpha=0.3)
    axes_row[0].set_ylabel(ylabel)
    axes_row[0].legend(fontsize=8)
    figure_.suptitle(title, fontsize=10)
    save(plt, figure_, path)


def sigma_over_mean(values):
    """Mean and sample sigma, with n - 1."""
    mean = statistics.fmean(values)
    return mean, statistics.stdev(values, mean)


def plot_gm_temperature(gm, caption, out):
    plt, figure_, axes_row = new_figure(len(RANGES))
    for index, axes in enumerate(axes_row):
        for corner in CORNERS:
            axes.plot(TEMPS, [gm[corner, temp][index] for temp in TEMPS],
                      marker="o", color=COLOURS[corner], label=corner)
        axes.set_xlabel("temperature (C)")
        axes.set_xticks(TEMPS)
    finish_ranges(plt, figure_, axes_row, "replica gm (mS)",
                f"Replica gm against temperature, 1.2 V\n{caption}", out / "gm_temperature.png")

    rows = []
    for corner in CORNERS:
        for temp in TEMPS:
            full, low, quarter = gm[corner, temp]
            rows.append([corner, f"{temp:g}", f"{full:.4f}", f"{low:.4f}", f"{quarter:.4f}",
                         f"{full / low:.4f}", f"{full / quarter:.4f}"])
    return ("Replica gm against temperature, 1.2 V (gm_temperature.png)\n"
            + table(rows, ["corner", "temp C", "full-rate mS", "low-power mS", "quarter-rate mS",
                           "full/low", "full/quarter"]))


def plot_tail_supply(curves, changes, caption, out):
    plt, figure_, axes_row = new_figure(len(RANGES))
    for axes, (key, _) in zip(axes_row, RANGES):
        for corner in CORNERS:
            vdd, tail = curves[corner, key]
            axes.plot(vdd, tail, color=COLOURS[corner], label=f"{corner} ({CORNER_TEMPS[corner]})")
        axes.set_xlabel("supply (V)")
    finish_ranges(plt, figure_, axes_row, "delivered tail current (uA)",
                f"Tail current against supply\n{caption}", out / "tail_supply.png")

    rows = []
    for key, label in RANGES:
        for corner in CORNERS:
            vdd, tail = curves[corner, key]
            points = [interpolate(vdd, tail, v) for v in SUPPLY_POINTS]
            sweep = 100 * (max(tail) - min(tail)) / max(tail)
            rows.append([label, corner, *(f"{p:.2f}" for p in points), f"{sweep:.3f}",
                         f"{changes[corner, key]:.3f}"])
    return ("Delivered tail current against supply, uA (tail_supply.png); change over the ramp,"
            " and the line bench's own change_*_pct\n"
            + table(rows, ["range", "corner", *(f"{v:.2f} V" for v in SUPPLY_POINTS),
                           "ramp change %", "bench %"]))


def plot_noise(freq, density, tail_ua, caption, out):
    plt, figure_, axes = new_figure()
    axes.loglog(freq, density, color="tab:blue")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("tail current noise (pA/rtHz)")
    axes.set_title(f"Tail current noise, tt, full-rate, {tail_ua:.0f} uA\n{caption}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    save(plt, figure_, out / "tail_noise.png")

    rows = [[f"{f:.0e}", f"{interpolate_log(freq, density, f):.2f}"] for f in NOISE_POINTS]
    return (f"Tail current noise density, tt, full-rate, tail {tail_ua:.2f} uA (tail_noise.png)\n"
            + table(rows, ["freq Hz", "pA/rtHz"]))


def plot_mismatch(mismatch, caption, out):
    plt, figure_, axes_row = new_figure(len(mismatch))
    tables = []
    for axes, (label, (values, nominal)) in zip(axes_row, mismatch.items()):
        mean, sigma = sigma_over_mean(values)
        axes.hist(values, bins=12, color="tab:blue", edgecolor="white")
        axes.axvline(mean, color="black", linewidth=1, label=f"mean {mean:.4f} mS")
        axes.axvline(nominal, color="tab:red", linewidth=1, linestyle="--", label=f"no mismatch {nominal:.4f} mS")
        axes.legend(fontsize=7)
        axes.set_xlabel(f"replica gm, {label} (mS)")
        axes.set_title(f"{label}, sigma/mean {100 * sigma / mean:.2f}%", fontsize=9)
        axes.grid(True, alpha=0.3)
        rows = [["samples", str(len(values))], ["no mismatch mS", f"{nominal:.4f}"], ["mean mS", f"{mean:.4f}"],
                ["sigma mS", f"{sigma:.4f}"], ["sigma/mean %", f"{100 * sigma / mean:.3f}"],
                ["min mS", f"{min(values):.4f}"], ["max mS", f"{max(values):.4f}"]]
        tables.append(f"Replica gm under mismatch, tt, {label}, 1.2 V, 27 C (gm_mismatch.png; sigma with n-1)\n"
                      + table(rows, ["figure", "value"]))
    axes_row[0].set_ylabel("samples")
    figure_.suptitle(f"Replica gm under mismatch, tt, {len(values)} samples\n{caption}", fontsize=10)
    save(plt, figure_, out / "gm_mismatch.png")
    return "\n\n".join(tables)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "curves"), help="folder of the make curves runs")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"), help="folder for the PNGs")
    args = parser.parse_args()
    runs, out = Path(args.runs), Path(args.out)

    try:
        # read everything first, so that nothing is drawn from partial data
        gm, gm_spec = read_gm_temperature(runs)
        curves, changes, line_spec = read_tail_supply(runs)
        freq, density, tail_ua, noise_spec = read_noise(runs)
        mismatch, mismatch_spec = read_mismatch(runs)
        caption = f"make curves, {run_date([gm_spec, line_spec, noise_spec, mismatch_spec])}"

        import matplotlib
        matplotlib.use("Agg")
        out.mkdir(parents=True, exist_ok=True)
        tables = [
            plot_gm_temperature(gm, caption, out),
            plot_tail_supply(curves, changes, caption, out),
            plot_noise(freq, density, tail_ua, caption, out),
            plot_mismatch(mismatch, caption, out),
        ]
    except Missing as error:
        print(f"curves.py: error: {error}", file=sys.stderr)
        print("curves.py: no complete set of inputs; run 'make curves'", file=sys.stderr)
        return 1

    print(f"Datasheet curves ({caption}), runs in {runs}, plots in {out}\n")
    print("\n\n".join(tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
