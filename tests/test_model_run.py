import sys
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
