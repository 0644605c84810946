import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest


ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2 = (8, 0), (10, 0)

# Every case carries a small tie and thin Metal1 and Metal2 strips on Metal1 to Metal5 far away, so the script finds the layers it needs.
FILLER = {ACTIV: [(-200, -200, -199, -199)], PSD: [(-200, -200, -199, -199)]}
FILLER.update({metal: [(-200, -200, -199.8, -199)] for metal in (METAL1, METAL2, (30, 0), (50, 0), (67, 0))})


def write(path, shapes):
    shapes = {layer: list(boxes) + FILLER.get(layer, []) for layer, boxes in {**FILLER, **shapes}.items()}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for left, bottom, right, top_edge in boxes:
            top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def figures(path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    values = {}
    for line in run.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values




def latchup_case(tmp_path, gap):
    tie = (0, 0, 1, 1)
    nplus = (1 + gap - 2, 0, 1 + gap, 1)
    return write(tmp_path / f"lub_{gap}.gds", {ACTIV: [tie, nplus], PSD: [tie]})


# LU.B

def test_nplus_beyond_reach_is_one_violation(tmp_path):
    result = figures(latchup_case(tmp_path, 25.0))
    assert result["lub_violations"] == 1
    assert result["lub_margin_um"] == pytest.approx(20.0 - 25.0, abs=0.01)


def test_nplus_just_inside_reach_passes(tmp_path):
    result = figures(latchup_case(tmp_path, 19.9))
    assert result["lub_violations"] == 0
    assert result["lub_margin_um"] == pytest.approx(0.1, abs=0.01)


def test_nplus_in_a_well_is_not_counted(tmp_path):
    tie = (0, 0, 1, 1)
    far = (40, 0, 42, 1)
    path = write(tmp_path / "well.gds", {ACTIV: [tie, far], PSD: [tie], NWELL: [(39, -1, 43, 2)]})
    assert figures(path)["lub_violations"] == 0


# WIDE-LINE SPACING

def beside_wide(tmp_path, layer, width, gap):
    wide = (0, 0, 5, width)
    thin = (0, width + gap, 5, width + gap + 0.2)
    return write(tmp_path / f"wide_{layer[0]}_{gap}.gds", {layer: [wide, thin]})


def test_metal1_beside_a_wide_line_too_close(tmp_path):
    result = figures(beside_wide(tmp_path, METAL1, 0.5, 0.20))
    assert result["wide_space_violations"] >= 1
    assert result["wide_space_margin_um"] == pytest.approx(-0.02, abs=0.002)


def test_metal1_beside_a_wide_line_just_inside(tmp_path):
    result = figures(beside_wide(tmp_path, METAL1, 0.5, 0.23))
    assert result["wide_space_violations"] == 0
    assert result["wide_space_margin_um"] == pytest.approx(0.01, abs=0.002)


def test_metal2_takes_the_larger_space(tmp_path):
    result = figures(beside_wide(tmp_path, METAL2, 0.5, 0.23))
    assert result["wide_space_violations"] >= 1
    assert result["wide_space_margin_um"] == pytest.approx(-0.01, abs=0.002)


def test_narrow_line_has_no_wide_rule(tmp_path):
    result = figures(beside_wide(tmp_path, METAL1, 0.25, 0.20))
    assert result["wide_space_violations"] == 0


# BAD INPUT

def test_missing_gds_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")], capture_output=True)
    assert run.returncode != 0


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    run = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True)
    assert run.returncode != 0


# DRAWN CELLS
# signoff voids a command bench that reads no netlist, so the drawn cells are held to the rules here.

@pytest.mark.parametrize("cell", ["sw3", "tgref", "wbuf", "rbuf", "bias", "drv", "washold"])
def test_drawn_cell_meets_both_rules(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.exists(), f"{gds} is missing; run make layout"
    result = figures(gds)
    assert result["lub_violations"] == 0
    assert result["wide_space_violations"] == 0
