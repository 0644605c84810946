import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gen_droop  # noqa: E402

CELLS = ROOT / "tests" / "cases" / "droop_cells.spice"
LEVELS = {"lo": 0.0, "mid": 0.5, "hi": 1.0}


def run(tmp_path, text):
    text = text.replace(".include cells/washold.spice", f".include {CELLS}")
    text = text.replace(".include cells/tghold.spice\n", "")
    title, rest = text.split("\n", 1)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"{title}\n.param vdd=3.3\n{rest}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
    return result, {name: float(value) for name, value in figures.items()}


def washold_mv(stored, held, share=1.0):
    return 0.1 * (1 + 2 * stored) * (1 + held) * share + 0.05 * held


def tg_mv(stored, held, share=1.0):
    return 1.0 * (4 - 2 * stored) * (2 - held) * share + 0.02 * (1 - held)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    text = gen_droop.deck("droop measurement on stand-in cells", 100e-3, True, "droop_mv", 1000,
                         checks=[("10ms", 10e-3)])
    result, found = run(tmp_path_factory.mktemp("droop"), text)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "no such device" not in (result.stdout + result.stderr).lower()
    return found


def test_droop_is_the_worst_over_the_grid_and_skips_the_pedestal(figures):
    assert figures["droop_mv"] == pytest.approx(washold_mv(1, 1), rel=1e-4)
    assert figures["tg_mv"] == pytest.approx(tg_mv(0, 0), rel=1e-4)
    assert figures["tg_ratio"] == pytest.approx(tg_mv(0, 0) / washold_mv(1, 1), rel=1e-4)


def test_each_point_keeps_its_sign(figures):
    for stored_name, stored in LEVELS.items():
        for held_name, held in LEVELS.items():
            assert figures[f"droop_mv_{stored_name}_{held_name}"] == pytest.approx(-washold_mv(stored, held), rel=1e-4)


def test_ratio_level_by_level(figures):
    ratios = {name: tg_mv(level, 0) / washold_mv(level, 1) for name, level in LEVELS.items()}
    for name, ratio in ratios.items():
        assert figures[f"tg_ratio_{name}"] == pytest.approx(ratio, rel=1e-4)
    assert figures["tg_ratio_level"] == pytest.approx(min(ratios.values()), rel=1e-4)
    early = {name: tg_mv(level, 0, 0.1) / washold_mv(level, 1, 0.1) for name, level in LEVELS.items()}
    assert figures["tg_ratio_level_10ms"] == pytest.approx(min(early.values()), rel=1e-3)


def test_feedthrough_and_inner_nodes(figures):
    ramp = (gen_droop.FEED_TO - gen_droop.RAMP_AT) / 0.1
    assert figures["feedthrough_mv"] == pytest.approx(0.05 + 0.6 * ramp, rel=1e-3)
    assert figures["tg_feedthrough_mv"] == pytest.approx(0.02 + 8.0 * ramp, rel=1e-3)
    assert figures["inner_hold_mv"] == pytest.approx(50.0, rel=1e-4)
    assert figures["n2_low_v"] == pytest.approx(0.17, rel=1e-4)
    assert figures["leak_hold_fa"] == pytest.approx(2e-12 * washold_mv(1, 1) * 1e-3 / 0.1 * 1e15, rel=1e-3)


def test_a_renamed_cap_leaves_an_error(tmp_path, monkeypatch):
    monkeypatch.setitem(gen_droop.CMIM, "washold", ["xsw.xc09"])
    text = gen_droop.deck("droop measurement with a wrong cap name", 10e-3, False, "droop_mv", 1000,
                          grid=gen_droop.LONG_GRID[:1])
    result, _ = run(tmp_path, text)
    assert re.search(r"error", result.stdout + result.stderr, flags=re.I)


def test_alter_lines_follow_the_one_list():
    assert gen_droop.alter_lines("xw", "washold") == [
        "alter @r.xw.xsw.x3.r1[resistance]=1k",
        "alter @r.xw.xsw.x0.r1[resistance]=1k",
        "alter @r.xw.xsw.x10.r1[resistance]=1k",
    ]
    assert gen_droop.START < gen_droop.RAMP_AT


# GUARDED DECKS
@pytest.fixture(scope="module")
def guarded(tmp_path_factory):
    text = gen_droop.deck("guarded droop measurement on stand-in cells", 100e-3, True, "droop_mv", 1000,
                          grid=gen_droop.GUARD_GRID, guard=True)
    assert "Vguard guardin 0 {vdd}" in text
    result, found = run(tmp_path_factory.mktemp("guarded"), text)
    assert result.returncode == 0, result.stdout + result.stderr
    return found


def test_guarded_grid_keeps_both_ends_of_the_input(guarded):
    points = {name[len("droop_mv_"):] for name in guarded if name.startswith("droop_mv_")}
    assert points == {f"{stored}_{held}" for stored in LEVELS for held in ("lo", "hi")}
    assert guarded["droop_mv"] == pytest.approx(washold_mv(1, 1), rel=1e-4)


def test_guarded_ratio_level_by_level(guarded):
    ratios = [tg_mv(level, 0) / washold_mv(level, 1) for level in LEVELS.values()]
    assert guarded["tg_ratio_level"] == pytest.approx(min(ratios), rel=1e-4)


def test_guarded_deck_prints_the_offset_of_each_point(guarded):
    # The stand-in's VOUT sits at 0 V, so the offset reads minus the held level.
    assert guarded["offset_mv_hi_lo"] == pytest.approx(-1000 * (0.2 + 2.9) + 0.3 + washold_mv(1, 0), rel=1e-5)


def test_passive_decks_keep_guard_low():
    for name in ("droop.sp", "droop1s.sp", "longhold.sp"):
        assert "Vguard guardin 0 0 " in (ROOT / "benches" / name).read_text(), name
