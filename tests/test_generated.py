import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_droop_decks_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches/gen_droop.py"), str(tmp_path)], check=True)
    for name in ("droop.sp", "droop1s.sp", "longhold.sp", "gdroop.sp", "gdroop1s.sp"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def test_toggle_deck_alters_the_caps_that_the_droop_decks_alter():
    sys.path.insert(0, str(ROOT / "benches"))
    import gen_droop

    text = (ROOT / "benches" / "gtoggle.sp").read_text()
    found = [line.strip() for line in text.splitlines() if line.strip().startswith("alter @r.")]
    assert found == gen_droop.alter_lines("xdut", "washold")


def test_generator_fails_on_a_missing_folder(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/gen_droop.py"), str(tmp_path / "none")],
                            capture_output=True)
    assert result.returncode != 0
