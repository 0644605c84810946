import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
from model_bench import BenchFailure  # noqa: E402

LEVELS = {"lo": 0, "mid": 1, "hi": 2}


# DROOP LOG
def test_droop_log_gives_every_signed_point():
    points = model_bench.parse_droop((CASES / "model_droop.log").read_text())
    assert len(points) == 9 * 2 * 3
    for stored, a in LEVELS.items():
        for held, b in LEVELS.items():
            assert points[(3, stored, held, "")] == pytest.approx(-1e-5 * (1 + a + 3 * b))
            assert points[(1, stored, held, "_30ms")] == pytest.approx(-0.3e-3 * (1 + a + 3 * b))
            assert points[(3, stored, held, "_10ms")] == pytest.approx(-0.1e-5 * (1 + a + 3 * b))


def test_droop_log_with_a_point_missing_fails():
    text = (CASES / "model_droop.log").read_text().replace("tg_mv_hi_mid_30ms", "tg_mv_hi_mid_31ms")
    with pytest.raises(BenchFailure, match="tg_mv_hi_mid_30ms"):
        model_bench.parse_droop(text)


def test_droop_log_with_nan_fails():
    text = (CASES / "model_droop.log").read_text().replace("droop_mv_mid_mid = ", "droop_mv_mid_mid = nan\n#")
    with pytest.raises(BenchFailure, match="droop_mv_mid_mid"):
        model_bench.parse_droop(text)


def test_empty_droop_log_fails():
    with pytest.raises(BenchFailure):
        model_bench.parse_droop("")


# LOG CHECK
@pytest.mark.parametrize("line", [
    "Error: no such vector i(vnode)",
    "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"hold\"",
    "run simulation(s) aborted",
    "meas tran w1 find wv at=0.100011 failed!",
    "Error: measure  w1  :  out of interval",
    "Note: Transient op started",
])
def test_log_line_that_voids_a_run(line):
    text = (CASES / "model_droop.log").read_text() + line + "\n"
    with pytest.raises(BenchFailure):
        model_bench.check_log(text, "case.log")


def test_clean_log_passes():
    model_bench.check_log((CASES / "model_droop.log").read_text(), "case.log")


# OUTPUT FILES
def test_raw_file_is_read_by_its_header(tmp_path):
    path = tmp_path / "stage.raw"
    path.write_text(" v-sweep v(n2) i(vnode)\n 0.0 0.0 1e-15\n 5e-2 5e-2 -2e-15\n")
    table = model_bench.read_raw(path, ["v(n2)", "i(vnode)"])
    assert list(table["i(vnode)"]) == [1e-15, -2e-15]


@pytest.mark.parametrize("text", ["", " v-sweep v(n2) i(vnode)\n", " v-sweep v(n2) i(vnode)\n 0.0 abc 1e-15\n",
                                  " v-sweep v(n2) i(vnode)\n 0.0 0.0\n", " v-sweep v(n2) i(vnode)\n 0.0 0.0 nan\n",
                                  " v-sweep v(n1) i(vnode)\n 0.0 0.0 1e-15\n"])
def test_bad_raw_file_fails(tmp_path, text):
    path = tmp_path / "stage.raw"
    path.write_text(text)
    with pytest.raises(BenchFailure):
        model_bench.read_raw(path, ["v(n2)", "i(vnode)"])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BenchFailure, match="missing"):
        model_bench.read_raw(tmp_path / "none.raw")


# NGSPICE RUN
def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\n" + script)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "deck.sp"
    deck.write_text("deck\n.end\n")
    return {"dir": tmp_path}, deck


@pytest.mark.parametrize("script", [
    "echo 'Circuit: deck'\nexit 1\n",
    "exit 0\n",
    "echo 'Circuit: deck'\necho 'Error: unknown subckt: xsw sw3'\n",
])
def test_failed_ngspice_run_fails(tmp_path, monkeypatch, script):
    setting, deck = fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(BenchFailure):
        model_bench.run_deck(setting, deck)


def test_good_ngspice_run_returns_its_log(tmp_path, monkeypatch):
    setting, deck = fake_ngspice(tmp_path, monkeypatch, "echo 'tg_mv = 8.4'\n")
    assert "tg_mv = 8.4" in model_bench.run_deck(setting, deck)


# NETLIST
def test_cap_and_device_names_come_from_the_netlist():
    text = (CASES / "model_cells.spice").read_text()
    sw3 = model_bench.subcircuit(text, "sw3")
    assert model_bench.cmim_instances(sw3) == ["x1", "x9", "x10"]
    assert model_bench.cmim_instances(model_bench.subcircuit(text, "tgref")) == ["x1"]
    devices = model_bench.mos_devices(sw3)
    names = {}
    for stage, ports in model_bench.SW3_STAGES.items():
        switches, dummies = model_bench.stage_devices(devices, ports)
        names[stage] = (sorted(device["name"] for device in switches), sorted(device["name"] for device in dummies))
    assert names == {1: (["x12", "x3"], ["x13", "x2"]), 2: (["x5", "x7"], ["x4", "x8"]), 3: (["x0", "x14"], ["x11", "x6"])}


def test_stage_with_a_device_missing_fails():
    text = (CASES / "model_cells.spice").read_text()
    devices = [device for device in model_bench.mos_devices(model_bench.subcircuit(text, "sw3")) if device["name"] != "x6"]
    with pytest.raises(BenchFailure, match="dummies"):
        model_bench.stage_devices(devices, model_bench.SW3_STAGES[3])


def test_missing_subcircuit_fails():
    with pytest.raises(BenchFailure, match="sw3"):
        model_bench.subcircuit(".subckt tgref VDD VSS WIN HOLD P3 P3B\n.ends\n", "sw3")


def test_unfilled_marker_fails():
    with pytest.raises(BenchFailure, match="sweeps"):
        model_bench.fill("Vnode N1 0 0\n%sweeps%\n", {"alters": []})


# RELATIVE ERROR
def ss_cold_points():
    points = {}
    for line in (CASES / "model_points_ss_cold.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            stored, held, droop = line.split()
            points[(stored, held)] = float(droop)
    assert len(points) == 9
    return points


def test_zero_droop_model_fails_the_relative_row():
    measured = ss_cold_points()
    errors = model_bench.relative_errors({point: 0.0 for point in measured}, measured)
    assert set(errors) == set(measured)
    assert max(errors.values()) > 0.25


def test_relative_error_known_answer():
    measured = {("lo", "lo"): -40e-6, ("lo", "hi"): -20e-6, ("hi", "hi"): -5e-6}
    predicted = {("lo", "lo"): -44e-6, ("lo", "hi"): -15e-6, ("hi", "hi"): 0.0}
    errors = model_bench.relative_errors(predicted, measured)
    assert errors == {("lo", "lo"): pytest.approx(0.1), ("lo", "hi"): pytest.approx(0.25)}


@pytest.mark.parametrize("model, transistors, error", [(-80e-6, -40e-6, 1.0), (-40e-6, -80e-6, 0.5),
                                                       (30e-6, 60e-6, 0.5), (60e-6, 30e-6, 1.0)])
def test_relative_error_divides_by_the_transistors(model, transistors, error):
    errors = model_bench.relative_errors({("mid", "mid"): model}, {("mid", "mid"): transistors})
    assert errors[("mid", "mid")] == pytest.approx(error)


def test_relative_error_with_a_point_missing_fails():
    measured = ss_cold_points()
    predicted = {point: value for point, value in measured.items() if point != ("hi", "mid")}
    with pytest.raises(BenchFailure, match="hi"):
        model_bench.relative_errors(predicted, measured)


def test_relative_error_with_nan_fails():
    measured = ss_cold_points()
    predicted = measured | {("mid", "mid"): float("nan")}
    with pytest.raises(BenchFailure, match="not finite"):
        model_bench.relative_errors(predicted, measured)


def test_grid_with_no_point_above_the_floor_fails():
    measured = {("lo", "lo"): -9e-6, ("hi", "hi"): 4e-6}
    with pytest.raises(BenchFailure, match="10 uV"):
        model_bench.relative_errors(dict(measured), measured)
