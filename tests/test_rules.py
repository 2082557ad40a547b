# ----------------------------------------------------------------------------
# test_rules.py : latch-up, wide-metal spacing and the layout plot
# ----------------------------------------------------------------------------
import importlib.util
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

SPACING = {rule[0]: rule for rule in rules.SPACING}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


class Drawing:
    def __init__(self, name="demo"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*rules.LAYERS[layer])
        (cell or self.cell).shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left=0.0, bottom=0.0, size=1.0, cell=None):
        self.box("Activ", left, bottom, left + size, bottom + size, cell)
        self.box("pSD", left - 0.2, bottom - 0.2, left + size + 0.2, bottom + size + 0.2, cell)

    def write(self, path):
        self.layout.write(str(path))
        return path


def latch_up(drawing):
    return rules.latch_up(drawing.layout, drawing.cell)


def spacing(drawing, rule):
    return rules.wide_spacing(drawing.layout, drawing.cell, *SPACING[rule])


def lines(drawing, layer, width, space, run, other=0.2, left=0.0):
    """A line of the given width and a neighbour of width other beside it over run."""
    # The line itself is longer than the run, so its width alone decides.
    drawing.box(layer, left, -1.0, left + width, run + 1.0)
    drawing.box(layer, left + width + space, 0, left + width + space + other, run)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("reach, violations", [(19.9, 0), (20.1, 1)])
def test_far_edge_of_an_nplus_area(reach, violations):
    drawing = Drawing()
    drawing.tie()
    drawing.box("Activ", 10.0, 0, 1.0 + reach, 1.0)
    result = latch_up(drawing)
    assert len(result.places) == violations
    if violations:
        assert result.worst() == pytest.approx(reach, abs=0.002)


@pytest.mark.parametrize("angle", [45.0, 22.5])
@pytest.mark.parametrize("reach, violations", [(19.9, 0), (20.1, 1)])
def test_far_corner_is_measured_round(angle, reach, violations):
    # A square or octagon grown around the tie would pass 20.1 um at one of these angles.
    drawing = Drawing()
    drawing.tie()
    across = reach * math.cos(math.radians(angle))
    up = reach * math.sin(math.radians(angle))
    drawing.box("Activ", 3.0, 2.0, 1.0 + across, 1.0 + up)
    result = latch_up(drawing)
    assert len(result.places) == violations
    if violations:
        assert result.worst() == pytest.approx(reach, abs=0.002)


def test_long_nplus_area_is_flagged_at_its_far_end():
    drawing = Drawing()
    drawing.tie()
    drawing.box("Activ", 2.0, 0, 30.0, 1.0)
    result = latch_up(drawing)
    assert len(result.places) == 1
    place, distance = result.places[0]
    assert place.left == pytest.approx(21.0, abs=0.01)
    assert place.right == pytest.approx(30.0)
    assert distance == pytest.approx(29.0, abs=0.002)


@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_tie_distance_in_either_order(worse_first):
    drawing = Drawing()
    drawing.tie()
    areas = [(-31.0, -20.0), (20.0, 26.0)]  # 31 um and 25 um from the tie
    if not worse_first:
        areas = [(-25.0, -20.0), (20.0, 32.0)]  # 25 um and 31 um
    for left, right in areas:
        drawing.box("Activ", left, 0, right, 1.0)
    result = latch_up(drawing)
    assert len(result.places) == 2
    assert result.worst() == pytest.approx(31.0, abs=0.002)
    assert [figure for _, figure in result.places][0 if worse_first else 1] == result.worst()


def test_tie_inside_a_subcell_counts():
    drawing = Drawing()
    child = drawing.layout.create_cell("tap")
    drawing.tie(cell=child)
    drawing.box("Activ", 3.0, 0, 4.0, 1.0)
    drawing.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(-10.0, 0))))
    result = latch_up(drawing)
    assert result.note == ""
    assert result.places == []


def test_nplus_without_any_tie():
    drawing = Drawing()
    drawing.box("Activ", 0, 0, 1.0, 1.0)
    result = latch_up(drawing)
    assert len(result.places) == 1
    assert math.isinf(result.worst())


def test_pplus_in_nwell_is_no_tie():
    drawing = Drawing()
    drawing.tie()
    drawing.box("NWell", -1.0, -1.0, 2.0, 2.0)
    drawing.box("Activ", 4.0, 0, 5.0, 1.0)
    assert len(latch_up(drawing).places) == 1


def test_nplus_in_nwell_is_not_checked():
    drawing = Drawing()
    drawing.tie()
    drawing.box("Activ", 2.0, 0, 3.0, 1.0)
    drawing.box("Activ", 50.0, 0, 51.0, 1.0)
    drawing.box("NWell", 49.0, -1.0, 52.0, 2.0)
    assert latch_up(drawing).places == []


def test_nplus_under_nsd_block_is_not_checked():
    drawing = Drawing()
    drawing.tie()
    drawing.box("Activ", 2.0, 0, 3.0, 1.0)
    drawing.box("Activ", 50.0, 0, 51.0, 1.0)
    drawing.box("nSD.block", 49.0, -1.0, 52.0, 2.0)
    assert latch_up(drawing).places == []


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("width, space, run, violations", [
    (0.31, 0.21, 1.1, 1),
    (0.31, 0.23, 1.1, 0),
    (0.29, 0.21, 1.1, 0),
    (0.31, 0.21, 0.9, 0),
])
def test_metal1_wide_line(width, space, run, violations):
    drawing = Drawing()
    lines(drawing, "Metal1", width, space, run)
    result = spacing(drawing, "M1.e")
    assert len(result.places) == violations
    if violations:
        assert result.worst() == pytest.approx(space)


@pytest.mark.parametrize("layer", METALS[1:])
@pytest.mark.parametrize("width, space, run, violations", [
    (0.40, 0.23, 1.1, 1),
    (0.40, 0.25, 1.1, 0),
    (0.38, 0.23, 1.1, 0),
    (0.40, 0.23, 0.9, 0),
])
def test_upper_metal_wide_line(layer, width, space, run, violations):
    drawing = Drawing()
    lines(drawing, layer, width, space, run, other=0.21)
    result = spacing(drawing, f"M{layer[-1]}.e")
    assert len(result.places) == violations
    if violations:
        assert result.worst() == pytest.approx(space)


@pytest.mark.parametrize("layer", METALS)
@pytest.mark.parametrize("width, space, run, violations", [
    (10.1, 0.59, 10.1, 1),
    (10.1, 0.61, 10.1, 0),
    (9.9, 0.59, 10.1, 0),
    (10.1, 0.59, 9.9, 0),
])
def test_very_wide_line(layer, width, space, run, violations):
    drawing = Drawing()
    lines(drawing, layer, width, space, run, other=0.3)
    result = spacing(drawing, f"M{layer[-1]}.f")
    assert len(result.places) == violations
    if violations:
        assert result.worst() == pytest.approx(space)


@pytest.mark.parametrize("width, space, run, violations", [
    (5.1, 4.9, 51.0, 1),
    (5.1, 5.1, 51.0, 0),
    (4.9, 4.9, 51.0, 0),
    (5.1, 4.9, 49.0, 0),
])
def test_topmetal2_wide_line(width, space, run, violations):
    drawing = Drawing()
    lines(drawing, "TopMetal2", width, space, run, other=2.0)
    result = spacing(drawing, "TM2.bR")
    assert len(result.places) == violations
    if violations:
        assert result.worst() == pytest.approx(space)


def test_topmetal2_inside_inductor_is_not_wide():
    drawing = Drawing()
    lines(drawing, "TopMetal2", 5.1, 4.9, 51.0, other=2.0)
    drawing.box("IND", -1.0, -1.0, 6.0, 52.0)
    assert spacing(drawing, "TM2.bR").places == []


def test_two_wide_lines_side_by_side():
    drawing = Drawing()
    lines(drawing, "Metal1", 0.31, 0.21, 2.0, other=0.31)
    assert len(spacing(drawing, "M1.e").places) == 1


def test_run_counts_only_beside_the_wide_part():
    # The line is 0.31 um wide for 0.6 um and 0.2 um wide above, on one edge.
    drawing = Drawing()
    drawing.box("Metal1", 0, 0, 0.31, 0.6)
    drawing.box("Metal1", 0.11, 0.6, 0.31, 3.0)
    drawing.box("Metal1", 0.52, 0, 0.72, 3.0)
    assert spacing(drawing, "M1.e").places == []


def test_no_check_through_a_line_between():
    drawing = Drawing()
    drawing.box("Metal1", 0, 0, 10.1, 12.0)
    drawing.box("Metal1", 10.3, 0, 10.5, 12.0)
    drawing.box("Metal1", 10.68, 0, 10.9, 12.0)
    result = spacing(drawing, "M1.f")
    assert len(result.places) == 1
    assert result.worst() == pytest.approx(0.2)


@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_space_in_either_order(worse_first):
    drawing = Drawing()
    spaces = [0.19, 0.21] if worse_first else [0.21, 0.19]
    for left, space in zip([0.0, 5.0], spaces):
        lines(drawing, "Metal1", 0.31, space, 1.1, left=left)
    result = spacing(drawing, "M1.e")
    assert sorted(figure for _, figure in result.places) == pytest.approx([0.19, 0.21])
    assert result.worst() == pytest.approx(0.19)


# ----------------------------------------------------------------------------
# Command line and bad input
# ----------------------------------------------------------------------------
def clean_cell(name):
    drawing = Drawing(name)
    drawing.tie()
    drawing.box("Activ", 3.0, 0, 8.0, 1.0)
    drawing.box("Metal1", 3.0, 0, 8.0, 0.3)
    return drawing


def run_rules(*paths):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, paths)],
                          capture_output=True, text=True, timeout=120)


def test_clean_cells_pass(tmp_path):
    first = clean_cell("first").write(tmp_path / "first.gds")
    second = clean_cell("second").write(tmp_path / "second.gds")
    done = run_rules(first, second)
    assert done.returncode == 0, done.stderr
    rows = [line.split() for line in done.stdout.splitlines()]
    assert sum(1 for row in rows if row[:2] == ["LU.b", "first"]) == 1
    assert {row[1] for row in rows if row[0] == "M1.e"} == {"first", "second"}
    assert len([row for row in rows if row[0] in SPACING or row[0] == "LU.b"]) == 2 * (1 + len(SPACING))


def test_violation_fails_and_is_placed(tmp_path):
    drawing = clean_cell("wide")
    lines(drawing, "Metal1", 0.31, 0.21, 1.1, left=20.0)
    done = run_rules(drawing.write(tmp_path / "wide.gds"))
    assert done.returncode == 1
    assert re.search(r"^M1\.e\s+wide\s+1\s+0\.210\s+0\.22$", done.stdout, re.M)
    assert "M1.e wide at (20.310, 0.000) to (20.520, 1.100): space 0.210 um" in done.stdout


def test_missing_file_fails(tmp_path):
    done = run_rules(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "no such file" in done.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    done = run_rules(path)
    assert done.returncode == 2
    assert "garbled.gds" in done.stderr


def test_empty_cell_fails(tmp_path):
    done = run_rules(Drawing("empty").write(tmp_path / "empty.gds"))
    assert done.returncode == 2
    assert "no Activ" in done.stderr


def test_two_top_cells_fail(tmp_path):
    drawing = clean_cell("first")
    drawing.layout.create_cell("second")
    done = run_rules(drawing.write(tmp_path / "two.gds"))
    assert done.returncode == 2
    assert "exactly one top cell" in done.stderr


def test_file_without_cells_fails(tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    done = run_rules(path)
    assert done.returncode == 2
    assert "exactly one top cell" in done.stderr


def test_cell_without_nplus_fails():
    drawing = Drawing()
    drawing.tie()
    drawing.box("Metal1", 0, 0, 1.0, 0.3)
    with pytest.raises(rules.RuleError, match="no N\\+ Activ"):
        rules.check(drawing.layout, drawing.cell)


def test_cell_without_metal1_fails():
    drawing = Drawing()
    drawing.tie()
    drawing.box("Activ", 3.0, 0, 4.0, 1.0)
    with pytest.raises(rules.RuleError, match="no Metal1"):
        rules.check(drawing.layout, drawing.cell)


def test_layer_numbers_are_the_kits():
    properties = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    text = properties.read_text()
    kit = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text))
    for name, (layer, datatype) in rules.LAYERS.items():
        full = name if "." in name else f"{name}.drawing"
        assert kit[full] == f"{layer}/{datatype}", name


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
def test_plot_writes_a_png(tmp_path):
    gds = clean_cell("picture").write(tmp_path / "picture.gds")
    png = tmp_path / "plots" / "picture.png"
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "plot.py"), str(gds), str(png)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 300_000
    assert "8.200 um x 1.400 um, area 11.48 um^2" in done.stdout


def test_plot_of_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "plot.py"),
                           str(tmp_path / "absent.gds"), str(tmp_path / "absent.png")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert not (tmp_path / "absent.png").exists()
