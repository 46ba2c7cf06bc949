import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import results_table  # noqa: E402

LIMITS = """
kind = "models"
[[spec]]
name = "gain"
figure = "dc.gain"
min = 10
about = "Preamplifier gain"
[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 46
unit = "dB"
about = "SNDR on the model"
stretch = true
"""

CONFIG = """
include = "limits.toml"
[[spec]]
name = "delay"
figure = "timing.delay_ns"
max = 50
unit = "ns"
about = "Decision time"
"""

DRAWN = """
[[spec]]
name = "weight_error"
figure = "cdac_weights.weight_error_lsb"
max = 0.25
unit = "LSB"
"""

HEAD = "row,where,value,unit,netlist\n"


def project(folder):
    folder.joinpath("limits.toml").write_text(LIMITS)
    folder.joinpath("main.toml").write_text(CONFIG)
    folder.joinpath("cdac.toml").write_text(DRAWN)
    return [results_table.read_config(folder / name, folder) for name in ("main.toml", "cdac.toml")]


def run(folder, values, extracted=()):
    folder.joinpath("spec").mkdir(parents=True)
    folder.joinpath("spec", "values.csv").write_text(HEAD + values)
    for bench in extracted:
        corner = folder / "spec" / bench / "tt"
        corner.mkdir(parents=True)
        corner.joinpath("cells.spice").write_text("* The cells of bench x\n* cdac, extracted by Magic\n.subckt cdac a b\n")
    return results_table.read_run(folder.name, folder)


def test_included_rows_come_first(tmp_path):
    configs = project(tmp_path)
    assert list(configs[0]) == ["gain", "sndr", "delay"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_direction_in_both_orders(order):
    high = [("tt", 3.0, "", "schematic"), ("ff_hot", 5.0, "", "schematic")][::order]
    assert results_table.worst({"name": "a", "max": 10}, high)[:2] == ("ff_hot", 5.0)
    assert results_table.worst({"name": "a", "min": 1}, high)[:2] == ("tt", 3.0)
    assert results_table.worst({"name": "a", "min": 2, "max": 5.5}, high)[:2] == ("ff_hot", 5.0)
    assert results_table.worst({"name": "a", "min": 2.5, "max": 10}, high)[:2] == ("tt", 3.0)


def test_table_from_two_runs(tmp_path):
    configs = project(tmp_path)
    main = run(tmp_path / "main", "gain,tt,16.5,,schematic\ngain,ff_hot,9.5,,schematic\n"
               "delay,ss_cold,1.2,ns,schematic\ndelay,tt,0.5,ns,schematic\n", extracted=["timing"])
    drawn = run(tmp_path / "drawn", "weight_error,tt,0.05,LSB,layout\nweight_error,ff_hot,0.054,LSB,layout\n")
    lines = results_table.table_rows(configs, [main, drawn])
    assert lines[0] == ["Preamplifier gain", "at least 10", "9.5", "", "ff_hot", "schematic", "1", "missed"]
    assert lines[1][-1] == "not measured (stretch)" and lines[1][2] == ""
    assert lines[2] == ["Decision time", "at most 50", "1.2", "ns", "ss_cold", "schematic, extracted cdac", "1", "met"]
    assert lines[3][2:] == ["0.054", "LSB", "ff_hot", "extracted", "2", "met"]
    text = results_table.render(lines, [main, drawn])
    assert "1. main" in text and "2. drawn" in text and "     - 9.5" in text


def test_statistic_row_keeps_its_quoted_where(tmp_path):
    configs = project(tmp_path)
    main = run(tmp_path / "main", 'delay,"tt, sigma of 8 samples",1.35,ns,schematic\n')
    assert results_table.table_rows(configs, [main])[2][2:5] == ["1.35", "ns", "tt, sigma of 8 samples"]


def test_earlier_run_gives_the_row(tmp_path):
    configs = project(tmp_path)
    whole = run(tmp_path / "whole", "delay,tt,0.5,ns,schematic\n")
    single = run(tmp_path / "single", "delay,tt,0.7,ns,schematic\nsndr,ss_cold,47.2,dB,schematic\n")
    lines = results_table.table_rows(configs, [whole, single])
    assert lines[2][2] == "0.5" and lines[2][6] == "1"
    assert lines[1][2:] == ["47.2", "dB", "ss_cold", "model", "2", "met (stretch)"]


def test_garbled_or_missing_inputs_fail(tmp_path):
    configs = project(tmp_path)
    with pytest.raises(results_table.TableError):
        results_table.read_run("none", tmp_path / "none")
    with pytest.raises(results_table.TableError):
        results_table.read_config(tmp_path / "none.toml", tmp_path)
    with pytest.raises(results_table.TableError):
        results_table.read_values("")
    with pytest.raises(results_table.TableError):
        results_table.read_values(HEAD)
    with pytest.raises(results_table.TableError):
        results_table.read_values("row,value\ngain,3\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(HEAD + "gain,tt,oops,,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(HEAD + "gain,tt,nan,,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(HEAD + "gain,tt,3\n")
    tmp_path.joinpath("bad.toml").write_text("[[spec]\nname = ")
    with pytest.raises(results_table.TableError):
        results_table.read_config(tmp_path / "bad.toml", tmp_path)
    stranger = run(tmp_path / "stranger", "offset,tt,1.0,mV,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.table_rows(configs, [stranger])
    wrong_unit = run(tmp_path / "unit", "delay,tt,0.5,us,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.table_rows(configs, [wrong_unit])
    odd_netlist = run(tmp_path / "netlist", "delay,tt,0.5,ns,drawn\n")
    with pytest.raises(results_table.TableError):
        results_table.table_rows(configs, [odd_netlist])


def test_document_markers():
    document = "Head\n\n.. results table begins\n\nold\n\n.. results table ends\n\nTail\n"
    result = results_table.replace_table(document, "new\n")
    assert "old" not in result and "new" in result and result.endswith("Tail\n")
    with pytest.raises(results_table.TableError):
        results_table.replace_table("no markers\n", "new\n")


def test_a_block_run_figure_of_the_model_bench_is_on_transistors(tmp_path):
    model = tmp_path / "model"
    corner = model / "spec" / "model" / "tt"
    corner.mkdir(parents=True)
    corner.joinpath("cells.spice").write_text("* The cells of bench model\n* cdac, extracted by Magic\n")
    assert results_table.source(model, "model", "schematic", "sampled_offset_abs_lsb") == "schematic, extracted cdac"
    assert results_table.source(model, "model", "schematic", "inl_lsb") == "model"
    assert results_table.source(model, "offset", "schematic", "sampled_offset_abs_lsb") == "schematic"
