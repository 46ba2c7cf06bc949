import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
IDEAL = CASES / "model_record_ideal.json"


def ideal_record(bits=8, size=4096, cycles=2039, amplitude=0.497, vref=1.0):
    """An ideal converter on a sine near Nyquist, with code k from k LSB to k + 1 LSB."""
    step = vref / 2 ** bits
    time = np.arange(size)
    vin = vref / 2 + amplitude * vref * np.sin(2 * np.pi * cycles * time / size)
    codes = np.clip(np.floor(vin / step), 0, 2 ** bits - 1).astype(int)
    transitions = [round(code * step, 9) for code in range(1, 2 ** bits)]
    return {"corner": "ideal", "vref": vref, "bits": bits, "sample_rate_hz": 100e3,
            "input_hz": cycles * 100e3 / size, "codes": codes.tolist(), "transitions_v": transitions}


# MODEL RECORD
def test_committed_case_is_the_ideal_converter():
    assert json.loads(IDEAL.read_text()) == json.loads(json.dumps(ideal_record()))


def test_ideal_sndr_is_the_quantisation_limit():
    record = plots.read_record(IDEAL)
    level, peak, sndr = plots.spectrum(record["codes"], record["bits"])
    assert sndr == pytest.approx(6.02 * 8 + 1.76, abs=0.4)
    assert peak == 2039
    assert level[peak] == pytest.approx(0.0, abs=0.1)


def test_half_amplitude_and_fewer_bits_read_lower():
    half = ideal_record(amplitude=0.2485)
    coarse = ideal_record(bits=7)
    _, _, sndr_half = plots.spectrum(half["codes"], 8)
    level, _, sndr_coarse = plots.spectrum(coarse["codes"], 7)
    assert sndr_half == pytest.approx(49.9 - 6.0, abs=0.6)
    assert sndr_coarse == pytest.approx(49.9 - 6.0, abs=0.6)
    assert level[2039] == pytest.approx(0.0, abs=0.1)


def test_ideal_linearity_is_zero():
    dnl, inl = plots.linearity(plots.read_record(IDEAL)["transitions_v"])
    assert dnl.size == 254 and inl.size == 255
    assert np.abs(dnl).max() < 1e-6 and np.abs(inl).max() < 1e-6


def test_shifted_transition_signs():
    transitions = np.array(ideal_record()["transitions_v"])
    transitions[127] += 0.5 / 256
    dnl, inl = plots.linearity(transitions)
    assert dnl[126] == pytest.approx(0.5) and dnl[127] == pytest.approx(-0.5)
    assert inl[127] == pytest.approx(0.5) and np.abs(np.delete(inl, 127)).max() < 1e-6


def test_gain_error_is_not_inl():
    transitions = 1.1 * np.array(ideal_record()["transitions_v"]) + 0.01
    dnl, inl = plots.linearity(transitions)
    assert np.abs(dnl).max() < 1e-6 and np.abs(inl).max() < 1e-6


def write(folder, name, record):
    path = folder / name
    path.write_text(record if isinstance(record, str) else json.dumps(record))
    return path


def test_bad_records_fail(tmp_path):
    record = ideal_record()
    with pytest.raises(plots.PlotError):
        plots.read_record(tmp_path / "missing.json")
    with pytest.raises(plots.PlotError):
        plots.read_record(write(tmp_path, "garbled.json", IDEAL.read_text()[:-200]))
    for key in ("codes", "transitions_v", "bits"):
        with pytest.raises(plots.PlotError):
            plots.read_record(write(tmp_path, f"no_{key}.json", {k: v for k, v in record.items() if k != key}))
    with pytest.raises(plots.PlotError):
        plots.read_record(write(tmp_path, "short.json", dict(record, codes=record["codes"][:1000])))
    with pytest.raises(plots.PlotError):
        plots.read_record(write(tmp_path, "over.json", dict(record, codes=[256] + record["codes"][1:])))
    transitions = list(record["transitions_v"])
    transitions[10], transitions[11] = transitions[11], transitions[10]
    with pytest.raises(plots.PlotError):
        plots.read_record(write(tmp_path, "falling.json", dict(record, transitions_v=transitions)))


VALUES_HEAD = "row,where,value,unit,netlist\n"


def model_run(folder, values):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(VALUES_HEAD + values)
    for corner in ("tt", "ss_cold", "ff_hot"):
        (folder / "spec" / "model" / corner).mkdir(parents=True)
        (folder / "spec" / "model" / corner / plots.RECORD).write_text(IDEAL.read_text())
    return folder


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_has_the_lowest_sndr(tmp_path, order):
    lines = ["model_sndr,ss_cold,47.5,dB,schematic\n", "model_sndr,ff_hot,49.0,dB,schematic\n"][::order]
    path, where = plots.worst_record(model_run(tmp_path, "".join(lines)))
    assert where == "ss_cold" and path.parent.name == "ss_cold"


def test_run_without_model_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.worst_record(model_run(tmp_path, "power_total,tt,7.5,uW,schematic\n"))


# BIAS
def bias_run(folder, corners=("tt", "ss_cold", "ff_hot")):
    for number, corner in enumerate(corners):
        run = folder / "spec" / "bias_supply" / corner
        run.mkdir(parents=True)
        supply = np.arange(1.08, 1.3201, 0.02)
        current = (200 + 30 * number) * 1e-9 * (1 + 0.01 * (supply - 1.08))
        run.joinpath("sweep.dat").write_text("".join(f" {v:.10e}  {i:.10e} \n" for v, i in zip(supply[::-1], current[::-1])))
        run.joinpath("post.log").write_text(f"current_change_pct = {0.1 * (number + 1)}\nibias_na = 200\n")
    return folder


def test_bias_curves_are_sorted_and_in_na(tmp_path):
    curves = plots.bias_curves(bias_run(tmp_path), ["tt", "ss_cold", "ff_hot"])
    supply, current, change = curves["ss_cold"]
    assert supply[0] == pytest.approx(1.08) and supply[-1] == pytest.approx(1.32)
    assert current[0] == pytest.approx(230.0) and current[-1] > current[0]
    assert change == pytest.approx(0.2)


def test_corners_of_the_project_and_a_garbled_configuration(tmp_path):
    assert plots.corners() == ["tt", "ss_cold", "ff_hot"]
    tmp_path.joinpath("bad.toml").write_text("[[corner]\nname = ")
    with pytest.raises(plots.PlotError):
        plots.corners(tmp_path / "bad.toml")
    with pytest.raises(plots.PlotError):
        plots.corners(tmp_path / "none.toml")


def test_bias_missing_corner_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.bias_curves(bias_run(tmp_path / "a", ("tt", "ss_cold")), ["tt", "ss_cold", "ff_hot"])
    run = bias_run(tmp_path / "b")
    (run / "spec" / "bias_supply" / "tt" / "sweep.dat").write_text(" 1.08 2e-7\n 1.10 oops\n")
    with pytest.raises(plots.measure.MeasureError):
        plots.bias_curves(run, ["tt", "ss_cold", "ff_hot"])
    run = bias_run(tmp_path / "c")
    (run / "spec" / "bias_supply" / "ff_hot" / "post.log").write_text("ibias_na = 200\n")
    with pytest.raises(plots.measure.MeasureError):
        plots.bias_curves(run, ["tt", "ss_cold", "ff_hot"])


# POWER
POWER_RUN = CASES / "power_run"
# 0.25, 1.5 and 0.25 uA at 1.2 V from 3 uA on vdd, 0.5 uA at 1 V on vref and 2.5 uW of logic
POWER_PARTS = [0.3, 1.8, 0.3, 1.2, 0.5, 2.5]


def copy_run(folder):
    shutil.copytree(POWER_RUN, folder)
    return folder


def deck_logs(run=POWER_RUN):
    folder = run / "spec" / "power" / "tt"
    return (folder / "run.log").read_text(), (folder / "post.log").read_text()


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_currents_give_the_known_parts():
    parts = plots.power_parts(plots.block_currents(POWER_RUN), *deck_logs())
    assert list(parts) == [block[0] for block in plots.BLOCKS] + [plots.REST, plots.REFERENCE, plots.LOGIC]
    assert list(parts.values()) == pytest.approx(POWER_PARTS, rel=1e-6)


def test_halved_comparator_current_moves_its_bar_and_the_rest(tmp_path):
    run = copy_run(tmp_path / "run")
    edit(run / "spec" / "comparator_dc" / "tt" / "run.log", "supply_ua = 1.5", "supply_ua = 0.75")
    parts = list(plots.power_parts(plots.block_currents(run), *deck_logs(run)).values())
    assert parts == pytest.approx([0.3, 0.9, 0.3, 2.1, 0.5, 2.5], rel=1e-6)


def test_negative_rest_fails(tmp_path):
    run = copy_run(tmp_path / "run")
    edit(run / "spec" / "comparator_dc" / "tt" / "run.log", "supply_ua = 1.5", "supply_ua = 3")
    with pytest.raises(plots.PlotError, match="exceed"):
        plots.power_parts(plots.block_currents(run), *deck_logs(run))


def test_rest_within_the_tolerance_is_zero(tmp_path):
    run = copy_run(tmp_path / "run")
    edit(run / "spec" / "comparator_dc" / "tt" / "run.log", "supply_ua = 1.5", "supply_ua = 2.51")
    parts = plots.power_parts(plots.block_currents(run), *deck_logs(run))
    assert parts[plots.REST] == 0.0


@pytest.mark.parametrize("bench, log, line", [
    ("bias_supply", "run.log", "supply_na = 250\n"),
    ("comparator_dc", "run.log", "supply_ua = 1.5\n"),
    ("vcm_step", "run.log", "buffer_ua = 0.25\n"),
])
def test_missing_or_garbled_block_figure_fails(tmp_path, bench, log, line):
    run = copy_run(tmp_path / "missing")
    edit(run / "spec" / bench / "tt" / log, line, "")
    with pytest.raises(plots.PlotError):
        plots.block_currents(run)
    run = copy_run(tmp_path / "garbled")
    edit(run / "spec" / bench / "tt" / log, line, line.split("=")[0] + "= 1.5.2\n")
    with pytest.raises(plots.PlotError):
        plots.block_currents(run)
    run = copy_run(tmp_path / "removed")
    shutil.rmtree(run / "spec" / bench / "tt")
    with pytest.raises(plots.PlotError, match="missing"):
        plots.block_currents(run)


def test_missing_or_garbled_deck_figure_fails():
    currents = plots.block_currents(POWER_RUN)
    log, post = deck_logs()
    for name in ("analog_uw = 4.1\n", "reference_ua = 0.5\n"):
        with pytest.raises(plots.PlotError):
            plots.power_parts(currents, log.replace(name, ""), post)
    with pytest.raises(plots.PlotError):
        plots.power_parts(currents, log.replace("supply_voltage ", "supply_volts "), post)
    with pytest.raises(plots.PlotError):
        plots.power_parts(currents, log.replace("1.200000e+00 from", "1.2.0e+00 from"), post)
    with pytest.raises(plots.PlotError):
        plots.power_parts(currents, log, "logic_uw = 2.5\n")


def test_aborted_deck_fails():
    log, post = deck_logs()
    aborted = log.replace("analog_uw = 4.1", "analog_uw = -0").replace("supply_ua = 3", "supply_ua = -0")
    with pytest.raises(plots.PlotError, match="not positive"):
        plots.power_parts(plots.block_currents(POWER_RUN), aborted, post)


def test_deck_parts_that_do_not_add_up_fail():
    currents = plots.block_currents(POWER_RUN)
    log, post = deck_logs()
    with pytest.raises(plots.PlotError):
        plots.power_parts(currents, log.replace("analog_uw = 4.1", "analog_uw = 8.2"), post)
    with pytest.raises(plots.PlotError):
        plots.power_parts(currents, log, "logic_uw = 2.5\ntotal_uw = 7.6\n")


# DRAWING
def test_model_plots_are_drawn_and_repeat(tmp_path):
    for attempt in ("first", "second"):
        subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "model", str(IDEAL),
                        str(tmp_path / attempt / "spectrum.png"), str(tmp_path / attempt / "linearity.png")],
                       check=True, cwd=ROOT)
    for name in ("spectrum.png", "linearity.png"):
        first = (tmp_path / "first" / name).read_bytes()
        assert first == (tmp_path / "second" / name).read_bytes()
        assert 1000 < len(first) < 100_000


def test_power_plot_is_drawn_and_repeats_from_a_separate_deck_run(tmp_path):
    blocks = copy_run(tmp_path / "blocks")
    deck = tmp_path / "deck" / "spec"
    deck.mkdir(parents=True)
    shutil.move(blocks / "spec" / "power", deck / "power")
    plot = [sys.executable, str(ROOT / "doc" / "plots.py"), "power"]
    subprocess.run(plot + [str(POWER_RUN), str(tmp_path / "whole.png")], check=True, cwd=ROOT)
    subprocess.run(plot + [str(blocks), str(tmp_path / "split.png"), "--deck-run", str(deck.parent)],
                   check=True, cwd=ROOT)
    whole = (tmp_path / "whole.png").read_bytes()
    assert whole == (tmp_path / "split.png").read_bytes()
    assert 1000 < len(whole) < 100_000


def test_power_without_a_deck_run_fails(tmp_path):
    run = copy_run(tmp_path / "run")
    shutil.rmtree(run / "spec" / "power")
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "power", str(run),
                             str(tmp_path / "power.png")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr
    assert not (tmp_path / "power.png").exists()
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "power", str(tmp_path / "none"),
                             str(tmp_path / "power.png"), "--deck-run", str(POWER_RUN)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr
    assert not (tmp_path / "power.png").exists()


def test_missing_run_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "bias", str(tmp_path / "none"),
                             str(tmp_path / "bias.png")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr
    assert not (tmp_path / "bias.png").exists()


# COHERENT RECORDS
def test_coherent_record_reads_as_the_model_bench_does():
    sys.path.insert(0, str(ROOT))
    from model import sar_model
    record = plots.read_record(IDEAL)
    cycles = plots.record_cycles(record)
    assert cycles == 2039
    level, peak, sndr = plots.spectrum(record["codes"], record["bits"], cycles)
    assert peak == 2039
    assert sndr == pytest.approx(sar_model.sndr_db(record["codes"], cycles), abs=1e-9)
    assert sndr == pytest.approx(6.02 * 8 + 1.76, abs=0.3)
    assert level[peak] == pytest.approx(0.0, abs=0.1)


def test_coherent_half_amplitude_reads_6_db_lower():
    half = ideal_record(amplitude=0.2485)
    _, _, sndr_half = plots.spectrum(half["codes"], 8, 2039)
    assert sndr_half == pytest.approx(49.9 - 6.0, abs=0.6)


def test_record_that_is_not_coherent_has_no_cycles():
    record = ideal_record()
    record["input_hz"] *= 1.0001
    assert plots.record_cycles(record) is None


def test_signal_bin_outside_the_record_fails():
    record = ideal_record()
    with pytest.raises(plots.PlotError):
        plots.spectrum(record["codes"], 8, 2048)
    with pytest.raises(plots.PlotError):
        plots.spectrum(record["codes"], 8, 0)


def test_record_without_input_frequency_fails(tmp_path):
    record = ideal_record()
    del record["input_hz"]
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    with pytest.raises(plots.PlotError):
        plots.read_record(path)
