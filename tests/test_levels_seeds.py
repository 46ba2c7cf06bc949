import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "crossings"))
import levels_seeds  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "levels_seeds"
DOCUMENT = "Crossings\n=========\n\nLevels\n------\n\n.. levels seeds record begins\n\nold\n\n.. levels seeds record ends\n"


def runs(tmp_path, logs):
    """One sample folder for each (run log, post log or None), seeds from 1."""
    for seed, (run, post) in enumerate(logs, 1):
        folder = tmp_path / f"ss_cold_sample_{seed}"
        folder.mkdir()
        shutil.copy(CASES / run, folder / "run.log")
        if post:
            shutil.copy(CASES / post, folder / "post.log")
    return tmp_path


def test_code_errors_and_cpu_of_each_seed(tmp_path):
    folder = runs(tmp_path, [("run_finished.log", "post_exact.log"), ("run_finished.log", "post_one_lsb.log")])
    records = levels_seeds.read_runs(folder, seeds=2)
    assert records == {1: (0.0, 365.8, ""), 2: (1.0, 371.2, "")}
    assert levels_seeds.worst(records) == 1.0


def test_worst_in_both_orders(tmp_path):
    first = levels_seeds.read_runs(runs(tmp_path / "a", [("run_finished.log", "post_one_lsb.log"),
                                                          ("run_finished.log", "post_exact.log")]), seeds=2)
    second = levels_seeds.read_runs(runs(tmp_path / "b", [("run_finished.log", "post_exact.log"),
                                                           ("run_finished.log", "post_one_lsb.log")]), seeds=2)
    assert levels_seeds.worst(first) == levels_seeds.worst(second) == 1.0


@pytest.fixture(autouse=True)
def folders(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()


def test_stopped_seeds_say_why_and_have_no_worst(tmp_path):
    folder = runs(tmp_path, [("run_timestep.log", None), ("run_reversal.log", "post_exact.log"),
                             ("run_finished.log", "post_exact.log")])
    records = levels_seeds.read_runs(folder, seeds=3)
    assert records[1][0] is None and records[1][2].startswith("Timestep too small; time = 8.35521e-06")
    assert records[2][0] is None and records[2][2].startswith("Error: time reversal")
    assert records[3] == (0.0, 365.8, "")
    assert levels_seeds.worst(records) is None
    text = levels_seeds.table(records)
    assert "stopped: Timestep too small" in text and "stopped: Error: time reversal" in text


def test_run_without_post_log_is_no_result(tmp_path):
    records = levels_seeds.read_runs(runs(tmp_path, [("run_finished.log", None)]), seeds=1)
    assert records[1][0] is None and "no result" in records[1][2]


def test_garbled_post_log_fails(tmp_path):
    with pytest.raises(levels_seeds.RecordError, match="code_error_lsb"):
        levels_seeds.read_runs(runs(tmp_path, [("run_finished.log", "post_garbled.log")]), seeds=1)


def test_missing_seed_fails(tmp_path):
    folder = runs(tmp_path, [("run_finished.log", "post_exact.log")])
    with pytest.raises(levels_seeds.RecordError, match="samples 1 to 2"):
        levels_seeds.read_runs(folder, seeds=2)


def test_record_replaces_only_its_section():
    records = {1: (0.0, 365.8, ""), 2: (None, None, "Timestep too small")}
    document = levels_seeds.replace_record(DOCUMENT, levels_seeds.table(records))
    assert "old" not in document and document.startswith("Crossings\n")
    assert "   * - 2\n     - stopped: Timestep too small" in document
    with pytest.raises(levels_seeds.RecordError):
        levels_seeds.replace_record("no markers", "text")
