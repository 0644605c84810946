import re
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/rbuf.gds"
SCHEMATIC = ROOT / "cells/rbuf.spice"
ACTIV, GATPOLY = (1, 0), (5, 0)
INSTANCE_NAME = 61                  # GDS property that holds Magic's instance name

# Matched sets: each pair of devices, or device and its replica, shares a centroid.
MATCHED = [("xmp1", "xmp2"), ("xmn1", "xmn2"), ("xmp5", "xmp6"), ("xmn9", "xmn10"),
           ("xmp7", "xmp8"), ("xmn11", "xmn12"), ("xmpa", "xmsp2"), ("xmpo", "xmsp1"),
           ("xmna", "xmsn2"), ("xmno", "xmsn1")]


def microns(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    assert match, f"cannot read the size {text!r}"
    return float(match[1])


def schematic_devices():
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        fields = line.split(";")[0].split()
        if fields and re.fullmatch(r"x\w+", fields[0]):
            params = dict(field.split("=") for field in fields if "=" in field)
            model = next(field for field in reversed(fields) if "=" not in field)
            devices[fields[0]] = (model, microns(params["w"]), microns(params["l"]))
    return devices


@pytest.fixture(scope="module")
def pieces():
    """Name, cell, transformation, centre and gate area of every instance in the top cell."""
    assert GDS.exists(), f"{GDS} is missing; run make layout"
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cells()
    assert len(top) == 1
    found = {}
    for instance in top[0].each_inst():
        name = instance.property(INSTANCE_NAME)
        assert name, f"an instance of {instance.cell.name} has no name"
        assert name not in found, f"two instances are named {name}"
        cell = instance.cell
        activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV)))
        poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
        gate = (activ & poly).area() * layout.dbu ** 2
        centre = instance.dbbox().center()
        found[name] = (cell.name, str(instance.trans), (centre.x, centre.y), gate)
    return found


def owner(name, devices):
    if name in devices:
        return name
    match = re.fullmatch(r"(x\w+)_[0-9]+", name)
    assert match and match[1] in devices, f"instance {name} names no device of the schematic"
    return match[1]


def grouped(pieces):
    devices = schematic_devices()
    groups = defaultdict(list)
    for name in pieces:
        if not name.startswith("dummy_"):
            groups[owner(name, devices)].append(name)
    return devices, groups


def test_every_device_is_drawn_in_pieces_of_one_kind(pieces):
    devices, groups = grouped(pieces)
    assert sorted(groups) == sorted(devices)
    for device, names in groups.items():
        if len(names) > 1:
            assert sorted(names) == sorted(f"{device}_{index}" for index in range(1, len(names) + 1))
        assert len({pieces[name][0] for name in names}) == 1, f"the pieces of {device} differ"
        model, w, l = devices[device]
        if model == "cap_cmim":
            continue
        drawn = sum(pieces[name][3] for name in names)
        assert drawn == pytest.approx(w * l, rel=0.01), f"{device}: {drawn} um2 of gate, {w * l} in the schematic"


def test_dummies_are_numbered_from_one(pieces):
    numbers = sorted(int(name.split("_")[1]) for name in pieces if name.startswith("dummy_"))
    assert numbers and numbers == list(range(1, len(numbers) + 1))


@pytest.mark.parametrize("pair", MATCHED, ids="/".join)
def test_matched_devices_share_centroid_and_orientation(pieces, pair):
    devices, groups = grouped(pieces)
    centroids = []
    for device in pair:
        names = groups[device]
        xs, ys = zip(*(pieces[name][2] for name in names))
        centroids.append((sum(xs) / len(xs), sum(ys) / len(ys)))
    orientations = {pieces[name][1].split()[0] for device in pair for name in groups[device]}
    assert len(orientations) == 1, f"{pair} are drawn in {orientations}"
    (xa, ya), (xb, yb) = centroids
    assert abs(xa - xb) < 0.01 and abs(ya - yb) < 0.01, f"centroids {centroids}"
