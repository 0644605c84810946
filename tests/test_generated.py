import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_droop_decks_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches/gen_droop.py"), str(tmp_path)], check=True)
    for name in ("droop.sp", "droop1s.sp", "longhold.sp"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def test_generator_fails_on_a_missing_folder(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/gen_droop.py"), str(tmp_path / "none")],
                            capture_output=True)
    assert result.returncode != 0
