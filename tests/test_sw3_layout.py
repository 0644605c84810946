import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/sw3.gds"
NBULAY = (32, 0)  # nBuLay.drawing in the kit's sg13g2.lyp


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.]+)([unm]?)", text.lower())
    return float(match[1]) * scale.get(match[2], 1e6)


def tubs_in_schematic():
    text = (ROOT / "cells/sw3tubs.spice").read_text()
    found = {}
    for name, w, l in re.findall(r"(?im)^(X\w+)\s+.*\bisolbox\s+w=(\S+)\s+l=(\S+)", text):
        found[name.upper()] = (number(w), number(l))
    return found


def tubs_in_layout():
    assert GDS.exists(), f"{GDS} is missing; make layout writes it"
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("sw3")
    assert top is not None, "no cell sw3 in the GDS"
    index = layout.find_layer(*NBULAY)
    assert index is not None, "the GDS has no nBuLay"
    region = db.Region(top.begin_shapes_rec(index)).merged()
    outlines = []
    for polygon in region.each():
        box = polygon.bbox()
        assert polygon.area() == box.area(), "an nBuLay outline is not a rectangle"
        outlines.append((box.width() * layout.dbu, box.height() * layout.dbu))
    return outlines


def test_tubs_are_drawn_as_sized():
    drawn = sorted(tubs_in_layout(), key=lambda size: size[0] * size[1])
    wanted = sorted(tubs_in_schematic().values(), key=lambda size: size[0] * size[1])
    assert len(wanted) == 2
    assert len(drawn) == len(wanted)
    for (width, height), (w, l) in zip(drawn, wanted):
        assert abs(width - w) <= 0.01 * w, (width, height, w, l)
        assert abs(height - l) <= 0.01 * l, (width, height, w, l)
