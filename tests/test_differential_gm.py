# ----------------------------------------------------------------------------
# test_differential_gm.py : known answers for the differential gm lines
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
GM_MS = 2.0
GDS_RL = 0.1
TOLERANCE = 0.005


def run_deck(name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", name], cwd=CASES, capture_output=True,
                            text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.stdout + result.stderr, {key: float(value) for key, value in figures.items()}


def reads_gm(value):
    return abs(value - GM_MS) <= TOLERANCE * GM_MS


@pytest.fixture(scope="module")
def known_pair():
    _, figures = run_deck("differential_gm_known.sp")
    return figures


def test_held_drains_read_the_device_gm(known_pair):
    assert reads_gm(known_pair["held_gm_ms"]), known_pair


def test_loaded_drains_read_gm_over_one_plus_gds_rl(known_pair):
    assert known_pair["loaded_gm_ms"] == pytest.approx(GM_MS / (1 + GDS_RL), rel=1e-3)
    assert not reads_gm(known_pair["loaded_gm_ms"])


@pytest.mark.parametrize("wrong", [GM_MS / (1 + GDS_RL), 2 * GM_MS, GM_MS / 2, -GM_MS])
def test_check_refuses_wrong_readings(wrong):
    assert not reads_gm(wrong)


def test_missing_ammeters_give_no_figure():
    log, figures = run_deck("differential_gm_no_ammeter.sp")
    assert "differential_gm_ms" not in figures
    assert "no such vector" in log
