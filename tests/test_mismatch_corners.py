import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import mismatch_corners  # noqa: E402
from mismatch_corners import CORNERS, SAMPLES, misses, outcome, record, results  # noqa: E402


def sample(out, corner, number, post=None, run=None):
    folder = out / "spec/regulation" / f"{corner}_iload_1e-05_sample_{number}"
    folder.mkdir(parents=True)
    if post:
        shutil.copy(CASES / post, folder / "post.log")
    if run:
        shutil.copy(CASES / run, folder / "run.log")
    return folder


@pytest.fixture
def corners(tmp_path):
    """Every sample of both corners with a figure, except fast_hot sample 10, which stopped."""
    for corner in CORNERS:
        for number in range(1, SAMPLES + 1):
            stopped = corner == "fast_hot" and number == 10
            sample(tmp_path / corner, corner, number, post=None if stopped else "regulation_post.log",
                   run="regulation_stopped.log" if stopped else None)
    return tmp_path


def test_figure_from_the_measurement(tmp_path):
    folder = sample(tmp_path, "fast_hot", 1, post="regulation_post.log")
    assert outcome(folder) == (pytest.approx(2.3982), "")


def test_stopped_run_gives_its_time(tmp_path):
    folder = sample(tmp_path, "fast_hot", 10, run="regulation_stopped.log")
    assert outcome(folder) == (None, "stopped at 0.3099 us")


def test_missing_folder_is_not_run(tmp_path):
    (tmp_path / "spec/regulation").mkdir(parents=True)
    assert results(tmp_path, "slow_cold")[0] == (1, None, "not run")


def test_sample_numbers_do_not_match_their_prefix(tmp_path):
    sample(tmp_path, "fast_hot", 1, post="regulation_post.log")
    sample(tmp_path, "fast_hot", 11, run="regulation_stopped.log")
    found = results(tmp_path, "fast_hot")
    assert found[0][1] == pytest.approx(2.3982)
    assert found[10][2] == "stopped at 0.3099 us"


def test_stopped_sample_is_a_miss_and_stays_out_of_the_statistics(corners):
    found = {corner: results(corners / corner, corner) for corner in CORNERS}
    assert misses(found) == [("fast_hot", 10, "stopped at 0.3099 us")]
    text = record(found)
    row = next(line for line in text.splitlines() if line.startswith("fast_hot "))
    assert row.split()[:3] == ["fast_hot", "29", "1"]
    assert "stopped at 0.3099 us" in text


def test_script_fails_on_a_stopped_sample(corners, monkeypatch, tmp_path):
    monkeypatch.setattr(mismatch_corners, "OUT", corners)
    monkeypatch.setattr(mismatch_corners, "RECORD", tmp_path / "record.rst")
    monkeypatch.setattr(mismatch_corners, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["mismatch_corners.py", "1", "nokit_corner"])
    with pytest.raises(SystemExit, match="unknown corner"):
        mismatch_corners.main()
    monkeypatch.setattr(mismatch_corners.subprocess, "run", lambda *args, **kwargs: None)
    monkeypatch.setattr(sys, "argv", ["mismatch_corners.py", "1"])
    with pytest.raises(SystemExit, match="1 of 60 samples gave no figure"):
        mismatch_corners.main()
    assert (tmp_path / "record.rst").exists()
