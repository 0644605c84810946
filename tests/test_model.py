import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import washold_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
VNODE = np.round(np.arange(-0.5, 2.5001, 0.05), 6)
SIDE = np.logspace(-5, np.log10(2.0), 40)
DV = np.concatenate((-SIDE[::-1], [0.0], SIDE))
C01, C02, CH = 0.75e-12, 1.25e-12, 2e-12


# SYNTHETIC BLOCKS
def surface(function):
    vnode, dv = (grid.ravel() for grid in np.meshgrid(VNODE, DV, indexing="ij"))
    return model.Surface("synthetic", vnode, dv, function(vnode, dv))


def constant(current):
    return surface(lambda vnode, dv: np.full_like(vnode, current))


def conductance(g):
    return surface(lambda vnode, dv: g * dv)


def curve(value):
    return model.Curve("synthetic", VNODE, np.full_like(VNODE, value))


def maxwell(nodes, totals, couplings=()):
    matrix = np.diag(totals).astype(float)
    for a, b, value in couplings:
        i, j = nodes.index(a), nodes.index(b)
        matrix[i, j] = matrix[j, i] = -value
    return model.Maxwell("synthetic", nodes, matrix)


def blocks(stage1=None, stage2=None, stage3=None, tg=None, tub1=0.0, tub2=0.0, sw3=None, tgref=None):
    nothing = constant(0.0)
    return model.Blocks(
        stage1=stage1 or nothing, stage2=stage2 or nothing, stage3=stage3 or nothing, tg=tg or nothing,
        tub1=curve(tub1), tub2=curve(tub2), rbuf=curve(0.0),
        caps_sw3=sw3 or maxwell(["WIN", "N1", "N2", "HOLD"], [1e-14, C01, C02, CH]),
        caps_tg=tgref or maxwell(["WIN", "HOLD"], [1e-14, 4e-12]),
    )


def exponent(times, values):
    return np.polyfit(np.log(times), np.log(np.abs(values)), 1)[0]


# DROOP OF SMALL LADDERS
@pytest.mark.parametrize("current", [2e-12, -2e-12])
def test_one_node_with_a_constant_current(current):
    times = np.array([1e-3, 10e-3, 100e-3])
    found = model.droop(blocks(tg=constant(current)), 1, 1.0, 1.0, times, from_pedestal=False)
    assert found == pytest.approx(current * times / 4e-12, rel=1e-4)


def test_read_buffer_input_adds_to_hold():
    chain = blocks(tg=constant(2e-12))
    chain.rbuf_capacitance = curve(0.3e-12)
    found = model.droop(chain, 1, 1.0, 1.0, [0.1], from_pedestal=False)
    assert found == pytest.approx([2e-12 * 0.1 / 4.3e-12], rel=1e-4)
    assert model.ktc_rms(chain, 70) == pytest.approx(np.sqrt(model.BOLTZMANN * 343.15 / 2.3e-12))


def test_two_nodes_follow_t_squared():
    current, g = 1e-12, 1e-13
    # k = 2 merges the ground capacitance of N1 and N2 into its one inner node
    sw3 = maxwell(["WIN", "N1", "N2", "HOLD"], [1e-14, 0.3e-12, 0.45e-12, CH])
    chain = blocks(stage1=constant(current), stage3=conductance(g), sw3=sw3)
    times = np.logspace(-2, -1, 6)
    found = model.droop(chain, 2, 0.5, 0.5, times, from_pedestal=False)
    assert found[0] == pytest.approx(current * g * times[0]**2 / (2 * C01 * CH), rel=0.01)
    assert exponent(times, found) == pytest.approx(2.0, rel=0.02)


def test_three_nodes_follow_t_cubed():
    current, g = 10e-12, 1e-12
    chain = blocks(stage1=constant(current), stage2=conductance(g), stage3=conductance(g))
    times = np.logspace(-2, -1, 6)
    found = model.droop(chain, 3, 0.3, 0.3, times, from_pedestal=False)
    assert found[0] == pytest.approx(current * g * g * times[0]**3 / (6 * C01 * C02 * CH), rel=0.02)
    assert exponent(times, found) == pytest.approx(3.0, rel=0.03)


def test_a_draining_tub_gives_t_squared():
    current, g = 1e-12, 1e-13
    chain = blocks(stage3=conductance(g), tub2=-current)
    times = np.logspace(-2, -1, 6)
    found = model.droop(chain, 3, 1.0, 1.0, times, from_pedestal=False)
    assert found[0] == pytest.approx(-current * g * times[0]**2 / (2 * C02 * CH), rel=0.01)
    assert exponent(times, found) == pytest.approx(2.0, rel=0.02)


def test_win_step_couples_through_the_matrix():
    coupling = 0.2e-15
    tgref = maxwell(["WIN", "HOLD"], [1e-14, 4e-12 + coupling], [("WIN", "HOLD", coupling)])
    found = model.droop(blocks(tgref=tgref), 1, 0.2, 3.1, [0.0, 1e-3], from_pedestal=False)
    assert found == pytest.approx([2.9 * coupling / (4e-12 + coupling)] * 2, rel=1e-6)


def test_stretched_ladder_keeps_washold_capacitance():
    sw3 = maxwell(["WIN", "N1", "N2", "HOLD"], [2e-14, C01, C02, CH],
                  [("WIN", "N1", 0.5e-15), ("N1", "N2", 0.4e-15), ("N2", "HOLD", 0.27e-15), ("WIN", "HOLD", 0.01e-15)])
    matrix, win = model._stretched(sw3, 3)
    nodes = ["N1", "N2", "HOLD"]
    assert matrix == pytest.approx(np.array([[sw3.entry(a, b) for b in nodes] for a in nodes]))
    assert win == pytest.approx([sw3.entry(node, "WIN") for node in nodes])
    for k in (2, 4):
        matrix, win = model._stretched(sw3, k)
        assert (matrix.sum(axis=1) + win)[:-1].sum() == pytest.approx(sw3.ground("N1") + sw3.ground("N2"))
        assert matrix[-1, -1] == pytest.approx(CH)


def test_a_column_short_of_the_vnode_takes_no_part():
    vdd = 3.3
    dv = np.array([-vdd, -2.0, -1.0, 0.0, 1.0, 2.0, vdd])
    vnode = np.round(np.arange(0.0, vdd + 1e-9, 0.1), 6)
    rows = [(v, d) for d in dv for v in vnode if -1e-9 <= v + d <= vdd + 1e-9]
    v, d = np.array(rows).T
    stage = model.Surface("synthetic", v, d, 1e-13 * np.exp((v + d - vdd) / 0.1) + 1e-15 * v)
    # dv = VDD holds vnode 0 alone, so at 0.2 V the table ends at dv = 2 V
    assert stage(0.2, 2.9) == pytest.approx(1e-13 * np.exp((2.2 - vdd) / 0.1) + 0.2e-15)
    assert stage(0.0, vdd) == pytest.approx(1e-13)
    # continuous where the dv = 2 V column ends, at vnode 1.3 V
    assert stage(1.3 - 1e-7, 1.8) == pytest.approx(stage(1.3 + 1e-7, 1.8), rel=1e-4)


# GUARDED HOLD
def test_guarded_droop_is_linear_in_the_offset_conductance():
    g, vos = 0.33e-12, 4.47e-3
    times = np.array([1e-3, 0.1, 1.0, 3.0])
    found = model.guarded_droop(blocks(stage3=conductance(g)), 0.2, vos, times)
    assert found == pytest.approx(g * vos * times / CH, rel=1e-4)


def test_guarded_capacitance_leaves_out_the_driven_couplings():
    sw3 = maxwell(["WIN", "N1", "N2", "HOLD"], [1e-14, C01, C02, CH + 1.5e-15],
                  [("N2", "HOLD", 1.2e-15), ("N1", "HOLD", 0.3e-15)])
    chain = blocks(stage3=conductance(1e-12), sw3=sw3)
    chain.rbuf_capacitance = curve(0.3e-12)
    assert model.guarded_capacitance(chain, 1.0) == pytest.approx(CH + 0.3e-12)
    found = model.guarded_droop(chain, 1.0, 2e-3, [0.1])
    assert found == pytest.approx([1e-12 * 2e-3 * 0.1 / (CH + 0.3e-12)], rel=1e-4)


@pytest.mark.parametrize("vos", [3e-3, -3e-3])
def test_guarded_droop_follows_the_sign_of_the_offset(vos):
    found = model.guarded_droop(blocks(stage3=conductance(0.2e-12)), 1.5, vos, [0.1, 1.0])
    assert np.all(np.sign(found) == np.sign(vos))


def test_no_offset_no_guarded_droop():
    found = model.guarded_droop(blocks(stage3=conductance(0.2e-12), tub2=-0.45e-12), 0.2, 0.0, [0.1, 1.0, 3.0])
    assert found == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)


def test_guarded_droop_without_a_stage_3_table_fails():
    chain = blocks()
    chain.stage3 = None
    with pytest.raises(model.BenchOutputError, match="stage 3"):
        model.guarded_droop(chain, 0.2, 4.47e-3, [0.1])


def test_guarded_droop_from_a_folder_without_stage_3_fails(bench):
    (bench / "stage3.txt").unlink()
    with pytest.raises(model.BenchOutputError, match=r"stage3\.txt: missing"):
        model.guarded_droop(model.load_blocks(bench), 0.2, 4.47e-3, [0.1])


# WORST, AGREEMENT, IMPROVEMENT
def test_worst_picks_the_same_point_in_either_order():
    grid = {(0.2, 0.2): 1e-6, (0.2, 3.1): -7e-6, (3.1, 0.2): 5e-6, (3.1, 3.1): -2e-6}
    assert model.worst(grid) == ((0.2, 3.1), -7e-6)
    assert model.worst(dict(reversed(list(grid.items())))) == ((0.2, 3.1), -7e-6)


def test_agreement_at_the_25_percent_branch():
    transistors = {"lo_hi": -1e-3, "hi_lo": 0.4e-3}
    assert model.agreement({"lo_hi": -1.1e-3, "hi_lo": 0.41e-3}, transistors) == pytest.approx(0.4)
    assert model.agreement({"lo_hi": 1e-3, "hi_lo": 0.4e-3}, transistors) == pytest.approx(8.0)


def test_agreement_at_the_50_uv_branch():
    transistors = {"lo_hi": 100e-6, "hi_lo": -20e-6}
    assert model.agreement({"lo_hi": 130e-6, "hi_lo": -25e-6}, transistors) == pytest.approx(0.6)


def test_agreement_needs_the_same_points():
    with pytest.raises(ValueError, match="mid_mid"):
        model.agreement({"lo_hi": 1e-4, "mid_mid": 1e-4}, {"lo_hi": 1e-4})


def test_improvement_of_constant_leaks():
    chain = blocks(tg=constant(-8e-13), stage3=constant(-1e-13))
    # TG: 0.8 pA on 4 pF, washold: 0.1 pA on 2 pF
    assert model.improvement(chain, 3, [0.5, 1.5], 0.05, from_pedestal=False) == pytest.approx(4.0, rel=1e-4)
    assert model.improvement(chain, 1, [0.5, 1.5], 0.05) == 1.0


# PEDESTAL, KT/C AND NOISE
def test_pedestal_is_charge_over_node_total():
    chain = blocks()
    flat = np.array([0.0, 3.3])
    chain.charge = {stage: model.Charge(model.Curve("synthetic", flat, [switch] * 2), model.Curve("synthetic", flat, [0.5e-15] * 2))
                    for stage, switch in ((1, -1.25e-15), (2, -0.25e-15), (3, -0.7e-15))}
    step = model.pedestal(chain, 1.0)
    assert step.hold == pytest.approx(-0.2e-15 / CH)
    assert step.n1 == pytest.approx(-0.75e-15 / C01)
    assert step.n2 == pytest.approx(0.25e-15 / C02)


def test_ktc_of_the_hold_total():
    assert model.ktc_rms(blocks(), 27.0) == pytest.approx(np.sqrt(1.380649e-23 * 300.15 / CH))


@pytest.mark.parametrize("density, expected", [
    (lambda f: np.full_like(f, 1e-7), 1e-7 * np.sqrt(1e3 - 0.5)),
    (lambda f: 1e-6 / np.sqrt(f), 1e-6 * np.sqrt(np.log(2e3))),
])
def test_read_noise_over_the_band(density, expected):
    chain = blocks()
    frequency = np.logspace(-1, 4, 11)
    chain.noise = (frequency, density(frequency))
    assert model.read_noise_rms(chain) == pytest.approx(expected, rel=1e-9)


# BENCH OUTPUT
@pytest.fixture
def bench(tmp_path):
    return Path(shutil.copytree(CASES / "bench", tmp_path / "bench"))


def test_loads_the_bench_output(bench):
    loaded = model.load_blocks(bench)
    assert loaded.caps_sw3.total("HOLD") == pytest.approx(2.0e-12)
    assert loaded.caps_tg.coupling("WIN", "HOLD") == pytest.approx(0.22e-15)
    assert loaded.tub2(1.0) == pytest.approx(-0.43e-12, rel=1e-3)
    assert model.input_capacitance(loaded, 1.0) == pytest.approx(0.3e-12)
    assert np.isfinite(model.droop(loaded, 3, 0.2, 3.1, [0.1])).all()


def test_a_missing_file_is_named(bench):
    (bench / "stage3.txt").unlink()
    with pytest.raises(model.BenchOutputError, match=r"stage3\.txt: missing"):
        model.load_blocks(bench)


@pytest.mark.parametrize("name, message", [
    ("rbuf.txt", r"rbuf\.txt: empty"),
    ("stage2.txt", r"stage2\.txt, line 40: current '0\.2e-14x' is not a number"),
    ("stage3.txt", r"stage3\.txt, line 12: current is nan"),
    ("tubs.txt", r"tubs\.txt, tub1: hole in the vnode grid after 1\.2 V"),
    ("caps_sw3.txt", r"caps_sw3\.txt, line 1: header"),
    ("charge.txt", r"charge\.txt: no rows for stage 2"),
])
def test_garbled_output_is_named(bench, name, message):
    shutil.copy(CASES / "garbled" / name, bench / name)
    with pytest.raises(model.BenchOutputError, match=message):
        model.load_blocks(bench)


def test_a_header_without_rows_fails(bench):
    (bench / "noise.txt").write_text("frequency density\n")
    with pytest.raises(model.BenchOutputError, match=r"noise\.txt: header only"):
        model.load_blocks(bench)


def test_halves_of_the_matrix_must_agree():
    nodes = ["WIN", "HOLD"]
    with pytest.raises(model.BenchOutputError, match="differ by over 10 %"):
        model.Maxwell.from_table("caps_tg.txt", ["WIN", "WIN", "HOLD", "HOLD"], ["WIN", "HOLD", "WIN", "HOLD"],
                                 [1e-14, -0.2e-15, -0.3e-15, 4e-12], nodes)
    caps = model.Maxwell.from_table("caps_tg.txt", ["WIN", "WIN", "HOLD"], ["WIN", "HOLD", "HOLD"],
                                    [1e-14, -0.2e-15, 4e-12], nodes)
    assert caps.coupling("HOLD", "WIN") == pytest.approx(0.2e-15)
