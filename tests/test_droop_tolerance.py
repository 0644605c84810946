import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import droop_tolerance  # noqa: E402

VALUES = """row,where,value,unit,netlist
droop,tt temp=70.0,0.0798881,mV,schematic
tg_ratio,tt temp=70.0,27.4491,,schematic
droop,ff_hot temp=70.0,0.280772,mV,schematic
"""


def test_tightens_the_one_options_line():
    deck = (ROOT / "benches" / "droop.sp").read_text()
    tight = droop_tolerance.tighten(deck)
    assert droop_tolerance.TIGHT in tight and droop_tolerance.OPTIONS not in tight
    assert len(tight.splitlines()) == len(deck.splitlines())


def test_a_deck_without_the_options_line_fails():
    with pytest.raises(ValueError):
        droop_tolerance.tighten("title\n.option reltol=1e-4\n.end\n")


def test_reads_the_droop_row_of_its_corner():
    assert droop_tolerance.droop_figure(VALUES, "tt") == pytest.approx(0.0798881)
    assert droop_tolerance.droop_figure(VALUES, "ff_hot") == pytest.approx(0.280772)


@pytest.mark.parametrize("values", ["", "row,where,value\ntg_ratio,tt temp=70.0,27.4\n", VALUES.replace("0.0798881", "n/a")])
def test_a_missing_or_garbled_value_fails(values):
    with pytest.raises(ValueError):
        droop_tolerance.droop_figure(values, "tt")


def test_change_in_both_orders():
    assert droop_tolerance.change(0.100, 0.104) == pytest.approx(0.04)
    assert droop_tolerance.change(0.104, 0.100) == pytest.approx(0.004 / 0.104)
    assert "under 5 %" in droop_tolerance.record_line("tt", 0.100, 0.104)
    assert "over 5 %" in droop_tolerance.record_line("tt", 0.100, 0.050)
    assert "droop_mv 0.07989 " in droop_tolerance.record_line("tt", 0.0798881, 0.0798)
    with pytest.raises(ValueError):
        droop_tolerance.change(0.0, 0.1)
