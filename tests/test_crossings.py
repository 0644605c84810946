import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402


def test_low_and_high_supply_split_the_crossings():
    every = crossings.corners()
    low = crossings.corners("low")
    high = crossings.corners("high")
    assert sorted(low + high) == sorted(every)
    assert "fast_hot_3v0" in low and "slow_hot_3v6" in high


def test_a_missing_configuration_fails(monkeypatch):
    monkeypatch.setattr(crossings, "CONFIG", Path("benches/none.toml"))
    with pytest.raises(FileNotFoundError):
        crossings.corners()
