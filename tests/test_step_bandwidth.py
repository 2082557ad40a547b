# ----------------------------------------------------------------------------
# test_step_bandwidth.py : known answers for the step bandwidth lines
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LINES = ROOT / "benches" / "step_bandwidth.control"
GAIN = 1.5
BW_GHZ = 1.0
TOLERANCE = 0.003
FIGURES = {"stage_gain", "stage_bw_ghz", "stage_gbw_ghz"}


def run_deck(path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True,
                            text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.stdout + result.stderr, {key: float(value) for key, value in figures.items()}


def reads(value, expected):
    return abs(value - expected) <= TOLERANCE * abs(expected)


@pytest.fixture(scope="module")
def known_rc():
    _, figures = run_deck(CASES / "step_bandwidth_known.sp")
    return figures


def test_known_rc_reads_its_gain_and_pole(known_rc):
    assert reads(known_rc["known_gain"], GAIN), known_rc
    assert reads(known_rc["known_bw_ghz"], BW_GHZ), known_rc
    assert reads(known_rc["known_gbw_ghz"], GAIN * BW_GHZ), known_rc


def test_twice_the_capacitance_reads_half_the_bandwidth(known_rc):
    assert reads(known_rc["slow_bw_ghz"], BW_GHZ / 2), known_rc
    assert not reads(known_rc["slow_bw_ghz"], BW_GHZ)
    assert reads(known_rc["slow_gain"], GAIN), known_rc


def test_twice_the_gm_reads_twice_the_gain(known_rc):
    assert reads(known_rc["high_gain"], 2 * GAIN), known_rc
    assert not reads(known_rc["high_gain"], GAIN)
    assert reads(known_rc["high_bw_ghz"], BW_GHZ), known_rc


@pytest.mark.parametrize("expected, wrong", [
    (BW_GHZ, 2 * BW_GHZ), (BW_GHZ, BW_GHZ / 2), (BW_GHZ, -BW_GHZ),
    (GAIN, 2 * GAIN), (GAIN, GAIN / 2), (GAIN, -GAIN)])
def test_check_refuses_wrong_readings(expected, wrong):
    """A factor of 2 either way, and the sign that crossings taken 90% first give."""
    assert not reads(wrong, expected)


@pytest.mark.parametrize("deck, says", [
    ("step_bandwidth_falling.sp", "Error: the step bandwidth lines need vd to step up"),
    ("step_bandwidth_swapped.sp", "Error: the differential output"),
    ("step_bandwidth_no_output.sp", "no such vector"),
])
def test_wrong_inputs_give_no_figure(deck, says):
    log, figures = run_deck(CASES / deck)
    assert not FIGURES & set(figures), figures
    assert says in log


@pytest.mark.parametrize("mutation", [
    ("val=0.1 rise=1 td=20u targ step_share val=0.9", "val=0.9 rise=1 td=20u targ step_share val=0.1"),
    ("rise=1", "fall=1"),
    ("v(outn) - v(outp)", "v(outp) - v(outn)"),
    ("2*pi*step_rise", "pi*step_rise"),
    ("step_out_change/step_in_change", "2*step_out_change/step_in_change"),
])
def test_mutated_lines_miss_the_known_rc(tmp_path, mutation):
    """The known deck must tell these mistakes from the lines as they are."""
    old, new = mutation
    text = LINES.read_text()
    assert old in text
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / LINES.name).write_text(text.replace(old, new))
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    deck = tmp_path / "tests" / "cases" / "step_bandwidth_known.sp"
    shutil.copy(CASES / deck.name, deck)
    _, figures = run_deck(deck)
    right = (reads(figures.get("known_gain", 0), GAIN) and reads(figures.get("known_bw_ghz", 0), BW_GHZ)
             and reads(figures.get("slow_bw_ghz", 0), BW_GHZ / 2) and reads(figures.get("high_gain", 0), 2 * GAIN))
    assert not right, figures


def test_known_deck_is_driven_as_the_bench():
    """The known answer holds for the bench only while both step vd and set the
    time-step grid alike and run the same transient."""
    def driving(path):
        lines = [" ".join(line.split()) for line in path.read_text().splitlines()]
        return [line for line in lines
                if line.startswith(("vd ", "vgrid ", ".param t_grid", ".param delta", "tran 5n 20.05u"))]

    bench = driving(ROOT / "benches" / "bandwidth.sp")
    known = driving(CASES / "step_bandwidth_known.sp")
    assert len(bench) == 5, bench
    assert sorted(set(known)) == sorted(bench), (known, bench)
