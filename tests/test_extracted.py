import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# The longest diffusion beside a gate in sw3 and tgref is 0.34 um a side, so even a
# terminal that Magic merged with its twin holds less than its width times 1 um.
MOST_AREA_PER_WIDTH_UM = 1.0


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    assert match, f"cannot read the number {text!r}"
    return float(match[1]) * SCALE[match[2]]


def oversized_terminals(lines):
    """Each MOS terminal whose junction area passes its width times 1 um."""
    found = []
    for line in lines:
        fields = line.split()
        if not fields or not any(re.fullmatch(r"sg13_\w+mos", field) for field in fields):
            continue
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        width_um = value(params["w"]) * 1e6
        for key in ("as", "ad"):
            area_um2 = value(params[key]) * 1e12
            if area_um2 > MOST_AREA_PER_WIDTH_UM * width_um:
                found.append(f"{fields[0]} {key}={area_um2:.3f} um2 at w={width_um} um")
    return found


def ports(text, cell):
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    assert match, f"no .subckt {cell}"
    return match[1].split()


def test_merged_terminal_area_is_caught():
    # The line Magic wrote for tgref's NMOS dummy before layout/extract.tcl repaired it.
    line = "X2 HOLD P3B HOLD VSS sg13_hv_nmos ad=0.1005p pd=1.34u as=6.4193p ps=36.75u w=0.15u l=3u"
    assert oversized_terminals([line]) == ["X2 as=6.419 um2 at w=0.15 um"]


def test_unreadable_number_fails():
    with pytest.raises(AssertionError):
        oversized_terminals(["X1 A B C D sg13_hv_nmos ad=big as=0 w=0.3u l=1u"])


@pytest.mark.parametrize("cell", ["sw3", "tgref"])
def test_extracted_cell(cell):
    path = ROOT / "build/pex" / f"{cell}.spice"
    assert path.exists(), f"{path} is missing; make layout writes it"
    text = path.read_text()
    assert ports(text, cell) == ports((ROOT / "cells" / f"{cell}.spice").read_text(), cell)
    mos = [line for line in text.splitlines() if re.search(r"\ssg13_\w+mos\s", line)]
    assert mos, f"no transistor in {path}"
    assert oversized_terminals(mos) == []
    assert [line.split()[0] for line in mos if "pre_layout=0" not in line.split()] == []
