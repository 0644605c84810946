import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("with_tubs", ROOT / "benches" / "with_tubs.py")
with_tubs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(with_tubs)


def test_tubs_go_inside_the_top():
    text = with_tubs.with_tubs((CASES / "tubs_top.spice").read_text())
    lines = text.splitlines()
    assert lines.index(with_tubs.TUB_LINE) == lines.index(".ends") - 1
    assert ".subckt sw3tubs N1 N2 VSS" in lines


def test_top_without_n2_fails():
    text = (CASES / "tubs_top.spice").read_text().replace(" N2 ", " N2X ")
    with pytest.raises(with_tubs.BenchFailure, match="no net N2"):
        with_tubs.with_tubs(text)


def test_netlist_without_the_top_fails():
    text = (CASES / "tubs_top.spice").read_text().replace("washold", "other")
    with pytest.raises(with_tubs.BenchFailure, match="0 subcircuits"):
        with_tubs.with_tubs(text)


def test_bench_loses_its_own_top_and_end():
    netlist = (CASES / "tubs_top.spice").read_text()
    body = with_tubs.bench_body(CASES / "tubs_bench.sp", netlist, None)
    assert "cells/washold.spice" not in body
    assert ".end" not in body.splitlines()
    assert "stand-in bench" not in body


def test_cmim_resistors_are_set_at_the_start_of_the_control_block():
    netlist = (CASES / "tubs_top.spice").read_text()
    lines = with_tubs.bench_body(CASES / "tubs_bench.sp", netlist, "1k").splitlines()
    start = lines.index(".control")
    assert lines[start + 1] == "alter @r.xdut.x2.r1[resistance]=1k"
    assert lines[start + 2] == "set num_threads=1"


def test_bench_without_the_top_include_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text((CASES / "tubs_bench.sp").read_text().replace(".include cells/washold.spice\n", ""))
    with pytest.raises(with_tubs.BenchFailure, match="does not include"):
        with_tubs.bench_body(deck, "", None)
