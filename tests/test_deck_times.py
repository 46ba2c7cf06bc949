import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import deck_times  # noqa: E402
import measure  # noqa: E402

CONFIG = """
[[bench]]
name = "levels"
deck = "benches/levels.sp"
minutes = 20

[[bench]]
name = "comparator_dc"
deck = "benches/comparator_dc.sp"
"""


def write_log(folder, relative, seconds):
    path = folder / relative / "run.log"
    path.parent.mkdir(parents=True)
    text = "Circuit: deck\n"
    if seconds is not None:
        text += f"Total analysis time (seconds) = {seconds}\n"
    path.write_text(text + "Note: done\n")
    return path


@pytest.mark.parametrize("first, second", [(412.5, 3.25), (3.25, 412.5)])
def test_longest_first_in_both_orders(tmp_path, first, second):
    write_log(tmp_path, "spec/levels/tt", first)
    write_log(tmp_path, "spec/comparator_dc/tt", second)
    times = deck_times.deck_times(tmp_path)
    assert [seconds for seconds, _ in times] == [412.5, 3.25]


def test_report_names_the_bench_time_out(tmp_path):
    config = tmp_path / "one.toml"
    config.write_text(CONFIG)
    runs = tmp_path / "run"
    write_log(runs, "spec/levels/ss_cold/1", 390.0)
    write_log(runs, "spec/comparator_dc/tt", 2.0)
    write_log(runs, "spec/dac_settle/tt", None)
    lines = deck_times.report(runs, config, 3)
    assert len(lines) == 2
    assert "390.0 s of CPU" in lines[0] and "levels/ss_cold/1" in lines[0] and "time-out 1200 s" in lines[0]
    assert "signoff's own time-out" in lines[1]


def test_garbled_time_fails(tmp_path):
    path = write_log(tmp_path, "spec/levels/tt", None)
    path.write_text("Total analysis time (seconds) = fast\n")
    with pytest.raises(measure.MeasureError):
        deck_times.deck_times(tmp_path)


def test_missing_folder_or_no_timed_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing run folder"):
        deck_times.deck_times(tmp_path / "absent")
    write_log(tmp_path, "spec/levels/tt", None)
    with pytest.raises(measure.MeasureError, match="no ngspice run"):
        deck_times.deck_times(tmp_path)


def test_every_configuration_has_a_deck_that_prints_its_analysis_time():
    """CI lists each configuration's longest runs, and fails where no deck prints the time."""
    import tomllib

    root = Path(__file__).resolve().parent.parent
    configs = [path for path in sorted((root / "signoff").glob("*.toml"))
               if not path.name.endswith(".limits.toml")]
    assert configs
    for config in configs:
        decks = [bench["deck"] for bench in tomllib.loads(config.read_text()).get("bench", [])
                 if "deck" in bench]
        timed = [deck for deck in decks if "\nrusage all\n" in (root / deck).read_text()]
        assert timed, f"{config.name}: no deck prints '{deck_times.ANALYSIS}'"
