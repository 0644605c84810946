import re
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
ACTIV, GATPOLY = (1, 0), (5, 0)
INSTANCE_NAME = 61                  # GDS property that holds Magic's instance name
CENTROID_UM = 0.1

# MATCHED SETS
# Each pair of devices, or device and its replica, shares a centroid and an orientation.
# The pairs marked equal have halves of one size, so their finger counts agree too.
MATCHED = {
    "wbuf": [("xmp1", "xmp2", "equal"), ("xmn1", "xmn2", "equal"), ("xmp5", "xmp6", "equal"),
             ("xmn9", "xmn10", "equal"), ("xmpa", "xmpf", "equal"), ("xmpa", "xmsp2", "equal"),
             ("xmna", "xmnf", "equal"), ("xmna", "xmsn2", "equal"), ("xmpo", "xmsp1", "replica"),
             ("xmno", "xmsn1", "replica"), ("xmlp", "xmsp0", "replica"), ("xmln", "xmsn0", "replica")],
    "rbuf": [("xmp1", "xmp2", "equal"), ("xmn1", "xmn2", "equal"), ("xmp5", "xmp6", "equal"),
             ("xmn9", "xmn10", "equal"), ("xmp7", "xmp8", "equal"), ("xmn11", "xmn12", "equal"),
             ("xmpa", "xmsp2", "replica"), ("xmpo", "xmsp1", "replica"), ("xmna", "xmsn2", "replica"),
             ("xmno", "xmsn1", "replica")],
}


def microns(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    if not match:
        raise ValueError(f"cannot read the size {text!r}")
    return float(match[1])


def schematic_devices(path, cell):
    text = path.read_text()
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, flags=re.M | re.S)
    if not body:
        raise ValueError(f"no subcircuit {cell} in {path}")
    devices = {}
    for line in body.group(0).splitlines():
        fields = line.split(";")[0].split()
        if fields and re.fullmatch(r"x\w+", fields[0]):
            params = dict(field.split("=") for field in fields if "=" in field)
            model = next(field for field in reversed(fields) if "=" not in field)
            devices[fields[0]] = (model, microns(params["w"]), microns(params["l"]))
    return devices


def read_pieces(path):
    """Cell, orientation and gate region in top-cell coordinates of every named instance."""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells")
    pieces = {}
    for instance in tops[0].each_inst():
        name = instance.property(INSTANCE_NAME)
        if not name:
            raise ValueError(f"an instance of {instance.cell.name} has no name")
        if name in pieces:
            raise ValueError(f"two instances are named {name}")
        cell = instance.cell
        activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV)))
        poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
        gate = (activ & poly).merged().transformed(instance.cplx_trans)
        pieces[name] = (cell.name, str(instance.trans).split()[0], gate, layout.dbu)
    return pieces


def grouped(pieces, devices):
    groups = defaultdict(list)
    for name in pieces:
        if name.startswith("dummy_"):
            continue
        match = re.fullmatch(r"(x\w+?)(?:_[0-9]+)?", name)
        owner = name if name in devices else match and match[1]
        if owner not in devices:
            raise ValueError(f"instance {name} names no device of the schematic")
        groups[owner].append(name)
    return groups


def fingers_and_centroid(pieces, names):
    """Gate count and area-weighted gate centroid in um over the named pieces."""
    polygons = [(polygon, pieces[name][3]) for name in names for polygon in pieces[name][2].each()]
    if not polygons:
        raise ValueError(f"no gate in {names}")
    area = sum(polygon.area() for polygon, _ in polygons)
    x = sum(polygon.area() * polygon.bbox().center().x * dbu for polygon, dbu in polygons) / area
    y = sum(polygon.area() * polygon.bbox().center().y * dbu for polygon, dbu in polygons) / area
    return len(polygons), (x, y)


def compare(pieces, groups, first, second):
    for device in (first, second):
        if device not in groups:
            raise ValueError(f"no instance of {device}")
    count_a, (xa, ya) = fingers_and_centroid(pieces, groups[first])
    count_b, (xb, yb) = fingers_and_centroid(pieces, groups[second])
    orientations = {pieces[name][1] for device in (first, second) for name in groups[device]}
    return count_a, count_b, max(abs(xa - xb), abs(ya - yb)), orientations


# CASES
def write_case(path, placements):
    """A two-finger gate cell placed once for each (name, x)."""
    layout = db.Layout()
    layout.dbu = 0.001
    finger = layout.create_cell("finger")
    finger.shapes(layout.layer(*ACTIV)).insert(db.DBox(-1.0, 0.0, 1.0, 2.0))
    for left in (-0.6, 0.2):
        finger.shapes(layout.layer(*GATPOLY)).insert(db.DBox(left, -0.2, left + 0.4, 2.2))
    top = layout.create_cell("case")
    for name, x in placements:
        instance = top.insert(db.DCellInstArray(finger.cell_index(), db.DTrans(db.DVector(x, 0))))
        instance.set_property(INSTANCE_NAME, name)
    layout.write(str(path))
    return read_pieces(path)


CASE_DEVICES = {"xma": ("sg13_hv_nmos", 2.0, 1.0), "xmb": ("sg13_hv_nmos", 2.0, 1.0)}


def test_abba_row_shares_its_centroid(tmp_path):
    pieces = write_case(tmp_path / "abba.gds", [("xma_1", 0), ("xmb_1", 3), ("xmb_2", 6), ("xma_2", 9)])
    count_a, count_b, offset, orientations = compare(pieces, grouped(pieces, CASE_DEVICES), "xma", "xmb")
    assert (count_a, count_b, orientations) == (4, 4, {"r0"})
    assert offset < 1e-6


def test_abab_row_is_one_pitch_apart(tmp_path):
    pieces = write_case(tmp_path / "abab.gds", [("xma_1", 0), ("xmb_1", 3), ("xma_2", 6), ("xmb_2", 9)])
    _, _, offset, _ = compare(pieces, grouped(pieces, CASE_DEVICES), "xma", "xmb")
    assert offset == pytest.approx(3.0)


def test_unequal_halves_are_counted(tmp_path):
    pieces = write_case(tmp_path / "short.gds", [("xma_1", 0), ("xmb_1", 3), ("xmb_2", 6)])
    count_a, count_b, _, _ = compare(pieces, grouped(pieces, CASE_DEVICES), "xma", "xmb")
    assert (count_a, count_b) == (2, 4)


def test_missing_half_is_an_error(tmp_path):
    pieces = write_case(tmp_path / "alone.gds", [("xma_1", 0)])
    with pytest.raises(ValueError):
        compare(pieces, grouped(pieces, CASE_DEVICES), "xma", "xmb")


def test_stray_instance_is_an_error(tmp_path):
    pieces = write_case(tmp_path / "stray.gds", [("xma_1", 0), ("xmc_1", 3)])
    with pytest.raises(ValueError):
        grouped(pieces, CASE_DEVICES)


# DRAWN BUFFERS
@pytest.fixture(scope="module", params=sorted(MATCHED))
def drawn(request):
    cell = request.param
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    assert path.exists(), f"{path} is missing; run make layout"
    pieces = read_pieces(path)
    devices = schematic_devices(ROOT / "cells" / f"{cell}.spice", cell)
    return cell, pieces, devices, grouped(pieces, devices)


def test_every_device_is_drawn_in_pieces_of_one_kind(drawn):
    cell, pieces, devices, groups = drawn
    assert sorted(groups) == sorted(devices)
    for device, names in groups.items():
        if len(names) > 1:
            assert sorted(names) == sorted(f"{device}_{index}" for index in range(1, len(names) + 1))
        assert len({pieces[name][0] for name in names}) == 1, f"{cell}: the pieces of {device} differ"
        model, w, l = devices[device]
        if model == "cap_cmim":
            continue
        drawn_area = sum(pieces[name][2].area() * pieces[name][3] ** 2 for name in names)
        assert drawn_area == pytest.approx(w * l, rel=0.01), f"{cell}: {device} has {drawn_area} um2 of gate, {w * l} in the schematic"


def test_dummies_are_numbered_from_one(drawn):
    _, pieces, _, _ = drawn
    numbers = sorted(int(name.split("_")[1]) for name in pieces if name.startswith("dummy_"))
    assert numbers and numbers == list(range(1, len(numbers) + 1))


@pytest.mark.parametrize("cell,first,second,kind",
                         [(cell, *pair) for cell, pairs in MATCHED.items() for pair in pairs])
def test_matched_devices_share_centroid_and_orientation(cell, first, second, kind):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    assert path.exists(), f"{path} is missing; run make layout"
    pieces = read_pieces(path)
    groups = grouped(pieces, schematic_devices(ROOT / "cells" / f"{cell}.spice", cell))
    count_a, count_b, offset, orientations = compare(pieces, groups, first, second)
    assert len(orientations) == 1, f"{cell}: {first} and {second} are drawn in {orientations}"
    assert offset <= CENTROID_UM, f"{cell}: centroids of {first} and {second} are {offset:.3f} um apart"
    if kind == "equal":
        assert count_a == count_b, f"{cell}: {first} has {count_a} fingers, {second} {count_b}"
