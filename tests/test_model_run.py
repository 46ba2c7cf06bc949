import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_run  # noqa: E402


def project(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells" / "top.spice").write_text(".subckt top a b\nx1 a b sg13g2_inv_1\n.ends top\n")
    (tmp_path / "benches" / "one.sp").write_text(
        "title of one\n.include cells/top.spice\n.include /abs/models.lib\n"
        "x2 a b sg13g2_buf_1\nsim_args=[\"$ROOT/build/logic.vvp\"]\n.end\n")
    kit = tmp_path / "kit" / Path(model_run.STDCELLS).parent
    kit.mkdir(parents=True)
    (kit / Path(model_run.STDCELLS).name).write_text(
        ".subckt sg13g2_buf_1 X A VDD VSS\nXN0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
        ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    return tmp_path


def test_compose_inlines_includes_and_adds_missing_kit_cells(tmp_path, monkeypatch):
    root = project(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(root / "kit"))
    netlist = root / "cells.spice"
    netlist.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    deck = model_run.compose("benches/one.sp", "* header\n.temp 27", netlist, root)
    lines = deck.splitlines()
    assert lines[0] == "title of one"
    assert lines[1] == "* header"
    assert f".include {netlist}" in lines
    assert ".subckt top a b" in lines and ".include /abs/models.lib" in lines
    assert deck.count(".subckt sg13g2_buf_1") == 1 and ".subckt sg13g2_inv_1" not in deck
    assert f'sim_args=["{root}/build/logic.vvp"]' in lines
    assert lines.index(".subckt sg13g2_buf_1 X A VDD VSS") < lines.index("x2 a b sg13g2_buf_1")


def test_missing_include_fails(tmp_path):
    root = project(tmp_path)
    (root / "cells" / "top.spice").unlink()
    with pytest.raises(model_run.BenchError, match="missing include"):
        model_run.inline((root / "benches" / "one.sp").read_text().splitlines(), root)


def test_missing_kit_cell_fails(tmp_path, monkeypatch):
    root = project(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(root / "kit"))
    with pytest.raises(model_run.BenchError, match="no kit cell sg13g2_nand9_1"):
        model_run.kit_cells("x1 a b c sg13g2_nand9_1", "")


@pytest.mark.parametrize("line, failed", [
    ("Error on line 268 or its substitute:", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.1e-07", True),
    ("tran simulation(s) aborted", True),
    ("Error: no clean decision at 2 LSB", True),
    ("offset_lsb = -0.02", False),
    ("Note: errors in measure are reported", False),
])
def test_failed_run_pattern(line, failed):
    assert bool(model_run.FAILED_RUN.search("first line\n" + line + "\n")) == failed


def fake_ngspice(tmp_path, monkeypatch, output, status):
    tool = tmp_path / "tool"
    tool.mkdir()
    script = tool / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '{output}'\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}:/usr/bin:/bin")
    root = project(tmp_path)
    monkeypatch.setattr(model_run, "ROOT", root)
    monkeypatch.setenv("PDK_ROOT", str(root / "kit"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_run_deck_reads_the_figures_of_a_clean_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "offset_lsb = -0.25\\n", 0)
    folder, figures = model_run.run_deck("one", "benches/one.sp")
    assert figures == {"offset_lsb": -0.25}
    assert (folder / "run.sp").read_text().startswith("title of one\n")


@pytest.mark.parametrize("output, status", [
    ("Error: Vcm at 0.42227 V before sampling\\noffset_lsb = 1\\n", 0),
    ("offset_lsb = 1\\n", 1),
])
def test_run_deck_fails_on_an_error_line_or_exit_status(tmp_path, monkeypatch, output, status):
    fake_ngspice(tmp_path, monkeypatch, output, status)
    with pytest.raises(model_run.BenchError, match=f"exited with {status}"):
        model_run.run_deck("one", "benches/one.sp")


def settle_record(tau=2e-9, step=0.46, falls=1):
    import numpy as np
    time = np.arange(0, 3e-6, 0.5e-9)
    sample = np.zeros_like(time)
    for fall in [1e-6 + 1e-6 * k for k in range(falls)]:
        sample = np.where((time > fall - 0.5e-6) & (time < fall), 1.2, sample)
    start = 1e-6 + 10e-9
    elapsed = np.maximum(time - start, 0.0)
    top = 0.45 + np.where(time > start, step * (1 - np.exp(-elapsed / tau)), 0.0)
    return np.column_stack([time, top, sample])


def test_model_settle_of_a_known_exponential():
    import math
    settle, step = model_run.msb_settle(settle_record(), 1.0)
    assert step == pytest.approx(0.46, rel=1e-3)
    assert settle == pytest.approx(10e-9 + 2e-9 * math.log(0.46 * 1024), abs=0.6e-9)
    # the band follows vref, a quarter of its LSB
    half, _ = model_run.msb_settle(settle_record(), 0.5)
    assert half - settle == pytest.approx(2e-9 * math.log(2), abs=0.6e-9)


def test_model_settle_needs_exactly_one_trial():
    with pytest.raises(model_run.BenchError):
        model_run.msb_settle(settle_record(falls=2), 1.0)
    data = settle_record()
    data[:, 2] = 0.0
    with pytest.raises(Exception):
        model_run.msb_settle(data, 1.0)


def test_sampled_offset_prints_the_offset_runs_figures_under_their_own_names():
    run = {"offset_lsb": -0.25, "offset_mv": -0.977, "offset_abs_lsb": 0.25, "injection_mv": 0.107,
           "comparator_offset_lsb": 9.0}
    assert model_run.sampled_offset(run) == [
        ("sampled_offset_lsb", -0.25), ("sampled_offset_mv", -0.977),
        ("sampled_offset_abs_lsb", 0.25), ("sampled_injection_mv", 0.107)]


@pytest.mark.parametrize("missing", ["offset_lsb", "offset_abs_lsb", "injection_mv"])
def test_sampled_offset_fails_on_a_missing_figure(missing):
    run = {"offset_lsb": 0.5, "offset_mv": 1.95, "offset_abs_lsb": 0.5, "injection_mv": 0.1}
    del run[missing]
    with pytest.raises(model_run.ModelError, match=f"printed no {missing}"):
        model_run.sampled_offset(run)


def test_sampled_offset_fails_on_a_value_that_is_not_finite():
    run = {"offset_lsb": float("nan"), "offset_mv": 1.95, "offset_abs_lsb": 0.5, "injection_mv": 0.1}
    with pytest.raises(model_run.ModelError, match="not finite"):
        model_run.sampled_offset(run)


def test_the_bench_takes_no_arguments():
    with pytest.raises(model_run.BenchError, match="takes none"):
        model_run.main(["--blocks"])


@pytest.fixture
def cleared_stop():
    model_run.STOPPED.clear()
    yield
    model_run.STOPPED.clear()


def test_stop_running_kills_a_run_in_progress(tmp_path, monkeypatch, cleared_stop):
    fake_ngspice(tmp_path, monkeypatch, "", 0)
    (tmp_path / "tool" / "ngspice").write_text("#!/bin/sh\nexec sleep 60\n")
    errors = []

    def run():
        try:
            model_run.run_deck("one", "benches/one.sp")
        except model_run.BenchError as error:
            errors.append(str(error))

    thread = threading.Thread(target=run)
    thread.start()
    for _ in range(200):
        if model_run.RUNNING:
            break
        time.sleep(0.01)
    model_run.stop_running()
    thread.join(timeout=10)
    assert not thread.is_alive()
    assert errors and "exited with -9" in errors[0]


def test_a_run_started_after_a_stop_is_killed(tmp_path, monkeypatch, cleared_stop):
    fake_ngspice(tmp_path, monkeypatch, "", 0)
    (tmp_path / "tool" / "ngspice").write_text("#!/bin/sh\nexec sleep 60\n")
    model_run.stop_running()
    started = time.monotonic()
    with pytest.raises(model_run.BenchError, match="exited with -9"):
        model_run.run_deck("one", "benches/one.sp")
    assert time.monotonic() - started < 10


def test_a_failed_block_run_stops_the_levels_run_beside_it(tmp_path, monkeypatch, cleared_stop):
    fake_ngspice(tmp_path, monkeypatch, "", 0)
    (tmp_path / "tool" / "ngspice").write_text("#!/bin/sh\nexec sleep 60\n")
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VREF", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CAP"):
        monkeypatch.setenv(name, "1")

    def failing_blocks():
        for _ in range(200):
            if model_run.RUNNING:
                break
            time.sleep(0.01)
        raise model_run.BenchError("offset: ngspice exited with 1")

    monkeypatch.setattr(model_run, "transistor_codes", lambda: model_run.run_deck("levels", "benches/one.sp"))
    monkeypatch.setattr(model_run, "block_parameters", failing_blocks)
    started = time.monotonic()
    with pytest.raises(model_run.BenchError, match="offset"):
        model_run.main([])
    assert time.monotonic() - started < 10
    assert not model_run.RUNNING


def test_a_failed_levels_run_fails_the_bench(tmp_path, monkeypatch, cleared_stop):
    fake_ngspice(tmp_path, monkeypatch, "", 0)
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VREF", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CAP"):
        monkeypatch.setenv(name, "1")

    def failing_levels():
        raise model_run.BenchError("levels: ngspice exited with 1")

    monkeypatch.setattr(model_run, "transistor_codes", failing_levels)
    monkeypatch.setattr(model_run, "block_parameters", lambda: (None, []))
    with pytest.raises(model_run.BenchError, match="levels"):
        model_run.main([])


# THE LEVELS BENCH'S OWN RUN
def levels_record(path, codes):
    """A wrdata file of the levels deck's vectors: each word on the bus for a whole conversion."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_levels_post import VDD, strobes
    assert VDD == 1.2
    data = strobes(codes)
    rows = [" ".join(f"{data[row, 0]:.9e} {data[row, column]:.6e}" for column in range(1, data.shape[1]))
            for row in range(data.shape[0])]
    path.write_text("\n".join(rows) + "\n")


SIXTEEN = [1, 254, 18, 237, 35, 220, 52, 203, 68, 187, 85, 170, 102, 153, 119, 136]


def sibling(tmp_path, log_text, data=True):
    folder = tmp_path / "spec" / "levels" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log_text)
    if data:
        levels_record(folder / "levels.dat", [code + 1 for code in SIXTEEN])
    return folder


def model_folder(tmp_path, monkeypatch):
    own = tmp_path / "spec" / "model" / "tt"
    own.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(own))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return own


def never_running(folder):
    return False


def test_sibling_folder_is_the_levels_run_at_the_same_corner(tmp_path, monkeypatch):
    model_folder(tmp_path, monkeypatch)
    assert model_run.sibling_levels_folder() == tmp_path / "spec" / "levels" / "tt"


def test_a_cleanly_ended_sibling_run_gives_its_data(tmp_path):
    folder = sibling(tmp_path, "Total analysis time (seconds) = 1195.95\n")
    assert model_run.finished_levels_data(folder, never_running, 0) == folder / "levels.dat"


@pytest.mark.parametrize("log_text, data", [
    ("Total analysis time (seconds) = 1195.95\nError: timestep too small\n", True),
    ("Doing analysis at TEMP = 27\n", True),
    ("Total analysis time (seconds) = 1195.95\n", False),
])
def test_a_failed_or_unfinished_sibling_run_gives_none(tmp_path, log_text, data):
    folder = sibling(tmp_path, log_text, data)
    assert model_run.finished_levels_data(folder, never_running, 0) is None


def test_no_sibling_run_gives_none(tmp_path):
    assert model_run.finished_levels_data(tmp_path / "spec" / "levels" / "tt", never_running, 0) is None


def test_a_running_sibling_is_waited_for(tmp_path, cleared_stop):
    folder = sibling(tmp_path, "Doing analysis at TEMP = 27\n", data=False)
    looks = []

    def running(where):
        looks.append(where)
        if len(looks) == 3:
            levels_record(folder / "levels.dat", SIXTEEN)
            (folder / "run.log").write_text("Total analysis time (seconds) = 1195.95\n")
        return True

    assert model_run.finished_levels_data(folder, running, 0) == folder / "levels.dat"
    assert len(looks) == 3


def test_a_stop_ends_the_wait(tmp_path, cleared_stop):
    folder = sibling(tmp_path, "Doing analysis at TEMP = 27\n", data=False)
    model_run.stop_running()
    assert model_run.finished_levels_data(folder, lambda where: True, 0) is None


def test_an_ngspice_process_in_the_folder_is_seen(tmp_path):
    folder = tmp_path / "run"
    other = tmp_path / "other"
    tool = tmp_path / "tool"
    for path in (folder, other, tool):
        path.mkdir()
    (tool / "ngspice").write_text("#!/bin/sh\nsleep 30\n")
    (tool / "ngspice").chmod(0o755)
    process = subprocess.Popen([str(tool / "ngspice")], cwd=folder, start_new_session=True)
    try:
        time.sleep(0.3)
        assert model_run.ngspice_running_in(folder)
        assert not model_run.ngspice_running_in(other)
    finally:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
    assert not model_run.ngspice_running_in(folder)


def test_codes_come_from_the_sibling_run_without_a_run_of_its_own(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "", 1)
    model_folder(tmp_path, monkeypatch)
    sibling(tmp_path, "Total analysis time (seconds) = 1195.95\n")
    monkeypatch.setattr(model_run, "ngspice_running_in", never_running)
    assert model_run.transistor_codes() == [code + 1 for code in SIXTEEN]
    assert not (tmp_path / "spec" / "model" / "tt" / "levels").exists()


def test_without_a_sibling_run_the_bench_runs_its_own(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Total analysis time (seconds) = 1\\n", 0)
    own = model_folder(tmp_path, monkeypatch)
    (tmp_path / "benches" / "levels.sp").write_text("title of levels\n.end\n")
    (own / "levels").mkdir()
    levels_record(own / "levels" / "levels.dat", SIXTEEN)
    assert model_run.transistor_codes() == SIXTEEN
    assert (own / "levels" / "run.sp").exists()


def test_a_sibling_that_ends_between_the_two_looks_gives_its_data(tmp_path, cleared_stop):
    folder = sibling(tmp_path, "Doing analysis at TEMP = 27\n", data=False)

    def ended_just_now(where):
        levels_record(folder / "levels.dat", SIXTEEN)
        (folder / "run.log").write_text("Total analysis time (seconds) = 1195.95\n")
        return False

    assert model_run.finished_levels_data(folder, ended_just_now, 0) == folder / "levels.dat"
