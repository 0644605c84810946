import re
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# LAYERS OF THE KIT
ACTIV, GATPOLY, PSD, CONT = (1, 0), (5, 0), (14, 0), (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]   # Metal1 to TopMetal1
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]             # Via1 to TopVia1
MIM, VMIM = (36, 0), (129, 0)
TEXT = 25                           # datatype of a label on its metal

JUNCTION_TOLERANCE = 0.05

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


def lines_of(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuit_lines(text, cell):
    inside, found = False, []
    for line in lines_of(text):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell
        elif fields and fields[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            found.append(line)
    assert found, f"no .subckt {cell}"
    return found


# KIT'S DEFAULT OVERLAP
def short_overlap(lines):
    """Each sg13_hv_pmos on the drawn-device overlap, pre_layout=0, which cuts its GIDL about 3 times."""
    found = []
    for line in lines:
        fields = line.split()
        if "sg13_hv_pmos" not in (field.lower() for field in fields):
            continue
        for setting in re.findall(r"(?i)\bpre_layout\s*=\s*(\S+)", line):
            assert re.fullmatch(r"[0-9.eE+-]+", setting), f"cannot read pre_layout={setting}"
            if float(setting) == 0:
                found.append(fields[0])
    return found


def simulated_netlists():
    paths = sorted((ROOT / "cells").glob("*.spice")) + sorted((ROOT / "benches").glob("**/*.sp"))
    paths += [ROOT / "build/pex" / f"{cell}.spice" for cell in ("sw3", "tgref", "wbuf", "rbuf", "bias", "drv", "washold")]
    return paths


def test_short_overlap_is_caught():
    lines = [
        "X3 N1 P1B WIN VDD sg13_hv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.9u pre_layout=0",
        "X5 N2 P2B N1 N1 sg13_hv_pmos w=0.3u l=0.9u",
        "+ pre_layout=0.0",
        "X6 HOLD P3 HOLD N2 sg13_hv_pmos w=0.15u l=2u pre_layout=1",
        "X7 N2 P2 N1 N1 sg13_hv_nmos w=0.6u l=0.45u pre_layout=1",
    ]
    assert short_overlap(lines_of("\n".join(lines))) == ["X3", "X5"]


def test_unreadable_overlap_fails():
    with pytest.raises(AssertionError):
        short_overlap(["X3 N1 P1B WIN VDD sg13_hv_pmos w=0.15u l=0.9u pre_layout={drawn}"])


@pytest.mark.parametrize("path", simulated_netlists(), ids=lambda path: str(path.relative_to(ROOT)))
def test_every_simulated_pmos_keeps_the_default_overlap(path):
    assert path.exists(), f"{path} is missing; make layout writes the extracted netlists"
    assert short_overlap(lines_of(path.read_text())) == []


# JUNCTIONS ON HOLD
def netlist_junctions(lines, net):
    """Junction area in um2 of every MOS terminal on net, N+ and P+ apart."""
    found = {"n": 0.0, "p": 0.0}
    for line in lines:
        fields = line.split()
        match = re.fullmatch(r"sg13_\w+_([np])mos", fields[5].lower()) if len(fields) > 5 else None
        if not fields or not fields[0].upper().startswith("X") or not match:
            continue
        params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        for node, key in ((fields[1], "ad"), (fields[3], "as")):
            if node.upper() == net:
                assert key in params, f"{fields[0]} has no {key}"
                found[match[1]] += value(params[key]) * 1e12
    return found


def drawn_diffusion(path, net):
    """Source and drain diffusion on the labelled net in the GDS, in um2, N+ and P+ apart."""
    assert path.exists(), f"{path} is missing; make layout writes it"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(pair):
        index = layout.find_layer(*pair)
        return extractor.make_layer(index) if index is not None else extractor.make_layer()

    gate = layer(GATPOLY)
    diffusion = layer(ACTIV) - gate
    psd = layer(PSD)
    kinds = {"n": diffusion - psd, "p": diffusion & psd}
    for name, region in kinds.items():
        extractor.register(region, f"{name}plus")
    cont = layer(CONT)
    for region in (*kinds.values(), gate):
        extractor.connect(region)
        extractor.connect(region, cont)
    metals = [layer(pair) for pair in METALS]
    vias = [cont] + [layer(pair) for pair in VIAS]
    for below, via, above in zip([None] + metals, vias, metals):
        for region in (via, above):
            extractor.connect(region)
        extractor.connect(via, above)
        if below is not None:
            extractor.connect(below, via)

    # The MIM top plate reaches TopMetal1 through Vmim only, never Metal5 below it.
    mim, vmim = layer(MIM), layer(VMIM)
    for region in (mim, vmim):
        extractor.connect(region)
    extractor.connect(mim, vmim)
    extractor.connect(vmim, metals[-1])
    extractor.extract_netlist()

    labelled = {pair[0]: region for pair, region in zip(METALS, metals)}
    clusters, probed = set(), None
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string == net:
                assert info.datatype == TEXT and info.layer in labelled, f"label {net} on {info.layer}/{info.datatype}"
                probed = extractor.probe_net(labelled[info.layer], shape.text.trans.disp)
                assert probed is not None, f"label {net} lies on no metal"
                clusters.add(probed.cluster_id)
    assert clusters, f"no label {net} in {path.name}"
    assert len(clusters) == 1, f"the labels {net} lie on {len(clusters)} nets"
    return {name: extractor.shapes_of_net(probed, region, True).area() * layout.dbu ** 2
            for name, region in kinds.items()}


def junction_misses(netlist, drawn):
    misses = []
    for kind in ("n", "p"):
        if abs(netlist[kind] - drawn[kind]) > JUNCTION_TOLERANCE * drawn[kind]:
            misses.append(f"{kind.upper()}+ {netlist[kind]:.4f} um2 against {drawn[kind]:.4f} um2 drawn")
    return misses


@pytest.mark.parametrize("cell", ["sw3", "tgref", "washold"])
def test_hold_junctions_follow_the_drawing(cell):
    path = ROOT / "build/pex" / f"{cell}.spice"
    assert path.exists(), f"{path} is missing; make layout writes it"
    drawn = drawn_diffusion(ROOT / "build/gds" / f"{cell}.gds", "HOLD")
    assert drawn["n"] > 0 and drawn["p"] > 0
    netlist = netlist_junctions(subcircuit_lines(path.read_text(), cell), "HOLD")
    assert junction_misses(netlist, drawn) == []


@pytest.mark.parametrize("cell", ["sw3", "tgref"])
def test_hold_junctions_with_a_zero_twin_are_caught(cell):
    lines = subcircuit_lines((CASES / "hold_junctions_zero_twin.spice").read_text(), cell)
    drawn = drawn_diffusion(ROOT / "build/gds" / f"{cell}.gds", "HOLD")
    misses = junction_misses(netlist_junctions(lines, "HOLD"), drawn)
    assert [miss[:2] for miss in misses] == ["N+", "P+"]


def test_junction_sum_known_answer():
    lines = [
        "X1 HOLD P3B HOLD N2 sg13_hv_nmos ad=0.1005p pd=1.34u as=56.25f ps=0.71u w=0.15u l=3u",
        "X2 WIN P3 HOLD VSS sg13_hv_nmos ad=0.102p pd=1.28u as=56.25f ps=0.71u w=0.3u l=3u",
        "X3 HOLD P3B WIN VDD sg13_hv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=4u",
        "X4 HOLD VSS cap_cmim l=36.46u w=36.46u",
    ]
    found = netlist_junctions(lines, "HOLD")
    assert found["n"] == pytest.approx(0.1005 + 0.05625 + 0.05625)
    assert found["p"] == pytest.approx(0.0555)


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


@pytest.mark.parametrize("cell", ["sw3", "tgref", "wbuf", "rbuf", "bias", "drv", "washold"])
def test_extracted_cell(cell):
    path = ROOT / "build/pex" / f"{cell}.spice"
    assert path.exists(), f"{path} is missing; make layout writes it"
    text = path.read_text()
    assert ports(text, cell) == ports((ROOT / "cells" / f"{cell}.spice").read_text(), cell)
    mos = [line for line in text.splitlines() if re.search(r"\ssg13_\w+mos\s", line)]
    assert mos, f"no transistor in {path}"
    assert oversized_terminals(mos) == []
    assert [line.split()[0] for line in mos if "pre_layout=1" not in line.split()] == []
