# ----------------------------------------------------------------------------
# startup_ramps.py : tail current and supply after slow and fast ramps
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ["time", "i(vtail)", "v(vdd)"]
VDD_MIN = 1.08
UNITS = {"n": "ns", "u": "us", "m": "ms"}


class Garbled(Exception):
    pass


def fail(message):
    print(f"startup_ramps: {message}", file=sys.stderr)
    return 2


def ramp_label(ramp):
    number, suffix = ramp[:-1], ramp[-1:]
    if suffix not in UNITS or not number.replace(".", "", 1).isdigit():
        raise Garbled(f"ramp '{ramp}' is not a number with n, u or m")
    return f"{number} {UNITS[suffix]} ramp"


def read_wave(path):
    if not path.is_file():
        raise Garbled(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise Garbled(f"{path}: first line must name the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise Garbled(f"{path}, line {number}: not a number in '{line.strip()}'")
        if len(words) != len(COLUMNS):
            raise Garbled(f"{path}, line {number}: {len(words)} values, not {len(COLUMNS)}")
    if len(rows) < 2:
        raise Garbled(f"{path}: fewer than two rows of values")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise Garbled(f"{path}: holds a value that is not finite")
    time, tail, vdd = data.T
    if np.any(np.diff(time) < 0):
        raise Garbled(f"{path}: time runs backwards")
    return time, -1e6 * tail, vdd


def time_zero(time, vdd):
    # a supply that never reaches 1.08 V counts from the end of its ramp
    above = np.nonzero(vdd >= VDD_MIN)[0]
    if above.size:
        return time[above[0]]
    return time[np.nonzero(vdd >= vdd.max() - 1e-6)[0][0]]


def main(argv):
    parser = argparse.ArgumentParser(prog="startup_ramps")
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("waves", nargs="+", metavar="RAMP=FILE")
    args = parser.parse_args(argv)

    # waveforms
    curves = []
    try:
        for wave in args.waves:
            ramp, separator, name = wave.partition("=")
            if not separator:
                raise Garbled(f"'{wave}' is not RAMP=FILE")
            time, tail, vdd = read_wave(Path(name))
            curves.append((ramp_label(ramp), 1e6 * (time - time_zero(time, vdd)), tail, vdd))
    except Garbled as error:
        return fail(error)

    # figure
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for label, time, tail, vdd in curves:
        line, = top.plot(time, tail, label=label, linewidth=1)
        bottom.plot(time, vdd, color=line.get_color(), linewidth=1)
    top.set_xscale("symlog", linthresh=1, linscale=0.5)
    top.set_ylabel("Tail current (uA)")
    top.set_title(args.title, fontsize=10)
    top.legend(fontsize=8, loc="lower right")
    top.grid(True, linewidth=0.3)
    bottom.axhline(VDD_MIN, color="grey", linewidth=0.6, linestyle="--")
    bottom.set_ylabel("vdd (V)")
    bottom.set_xlabel("Time from vdd passing 1.08 V (us, symmetric log scale)")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()

    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, metadata={"Software": "doc/startup_ramps.py"})
    print(f"startup_ramps: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
