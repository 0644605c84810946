import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gen_droop  # noqa: E402
import guard_record  # noqa: E402


def test_guard_pays_between_two_check_times():
    found = guard_record.crossover([1.0, 10.0, 100.0, 1000.0], [5.0, 15.0, 50.0, 150.0])
    share = math.log(10 / 15) / (math.log(10 / 15) - math.log(100 / 50))
    assert found == f"between 0.3 s and 1 s, about {0.3 * (1 / 0.3) ** share:.2g} s on a log-log line"


def test_guard_pays_from_the_first_check_time():
    assert guard_record.crossover([2.0, 6.0, 20.0, 60.0], [1.0, 3.0, 10.0, 30.0]) == "at or before 0.1 s"


def test_guard_never_pays():
    assert guard_record.crossover([1.0, 3.0, 10.0, 30.0], [2.0, 6.0, 20.0, 60.0]) == "not within 3 s"


def test_body_stops_at_the_control_block(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.option seed=7\nVDD vdd 0 3.6\n.control\nop\n.endc\n.end\n")
    assert guard_record.body(deck) == "title\n.option seed=7\nVDD vdd 0 3.6\n"


def test_body_without_a_control_block_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\nVDD vdd 0 3.6\n.end\n")
    with pytest.raises(RuntimeError, match="no control block"):
        guard_record.body(deck)


def test_long_hold_measures_inside_the_run_and_alters_the_droop_caps():
    text = guard_record.hold_control(0.2, 1)
    assert "alterparam guard = 1" in text
    for line in gen_droop.alter_lines("xdut", "washold"):
        assert line in text
    assert guard_record.STOP > guard_record.START + max(guard_record.TIMES)


def test_seeds_are_read_from_each_run(tmp_path):
    for sample, value in ((1, "0.5"), (2, "-2.25")):
        folder = tmp_path / f"ff_hot_sample_{sample}"
        folder.mkdir()
        (folder / "run.sp").write_text(f"* run\n.option seed={sample + 40}\n")
        (folder / "run.log").write_text(f"offset0_mv = {value}\n")
    runs = guard_record.sample_runs(tmp_path)
    assert sorted(runs) == [41, 42]
    assert runs[42][0][1]["offset0_mv"] == -2.25
