import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import fit, sar_model  # noqa: E402
from model.sar_model import ModelError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# LOG FIGURES
def test_figures_read_name_number_lines_only():
    text = "step0_mv = 3.5\nTotal analysis time (seconds) = 12\nnote: x = y\noffset_lsb = -2.1e-2\n"
    assert fit.figures_in(text) == {"step0_mv": 3.5, "offset_lsb": -0.021}


def test_missing_figure_fails():
    with pytest.raises(ModelError, match="printed no offset_lsb"):
        fit.figure({"offset_mv": 1.0}, "offset_lsb", "the offset run")


# ARRAY
def test_shares_from_the_array_log():
    weights = fit.figures_in((CASES / "model_weights_tt.log").read_text())
    shares = fit.line_shares(weights, 0.8)
    assert len(shares) == 9
    assert shares[3] == pytest.approx(0.8 * 8 / 256, rel=1e-9)
    assert shares[7] / shares[3] == pytest.approx(481.065 / 30.1135, rel=1e-9)
    assert shares[8] == pytest.approx(sum(shares[:8]) / 255, rel=1e-9)
    steps = [fit.figure(weights, f"step{bit}_mv", "case") for bit in range(8)]
    assert sum(shares) == pytest.approx(0.8 * 8 / 256 * sum(steps) / steps[3] * 256 / 255, rel=1e-9)


def test_shares_fail_on_a_missing_step():
    weights = fit.figures_in((CASES / "model_weights_tt.log").read_text())
    del weights["step5_mv"]
    with pytest.raises(ModelError, match="step5_mv"):
        fit.line_shares(weights, 0.8)


def test_shares_fail_on_a_bad_attenuation():
    weights = fit.figures_in((CASES / "model_weights_tt.log").read_text())
    with pytest.raises(ModelError, match="attenuation"):
        fit.line_shares(weights, 1.6)


def test_capacitance_of_a_known_snippet():
    netlist = (CASES / "model_cdac_snippet.spice").read_text()
    assert fit.capacitance_on(netlist, "vtop", "typ") == pytest.approx(24.04e-15, rel=1e-6)
    assert fit.capacitance_on(netlist, "vtop", "wcs") == pytest.approx(26.14e-15, rel=1e-6)
    assert fit.capacitance_on(netlist, "vcmh", "typ") == pytest.approx(8.32e-15, rel=1e-6)


def test_capacitance_fails_without_the_cell_or_the_net():
    netlist = (CASES / "model_cdac_snippet.spice").read_text()
    with pytest.raises(ModelError, match="no subcircuit cdac"):
        fit.capacitance_on(netlist.replace(".subckt cdac", ".subckt other"), "vtop", "typ")
    with pytest.raises(ModelError, match="no capacitance on top"):
        fit.capacitance_on(netlist, "top", "typ")
    with pytest.raises(ModelError, match="without a size"):
        fit.capacitance_on(netlist.replace("X3 vtop bp0 cap_cmim l=2u w=3u", "X3 vtop bp0 cap_cmim"), "vtop", "typ")
    with pytest.raises(ModelError, match="unknown cap corner"):
        fit.capacitance_on(netlist, "vtop", "nokit")


# OFFSET
def test_fitted_offset_puts_the_msb_threshold_where_the_run_found_it():
    for offset_lsb in (0.3, -0.7):
        parameters = sar_model.ideal_parameters(parasitic_share=0.2)
        lines = np.array([2.0 ** bit for bit in range(8)] + [1.0])
        lines[7] += 0.4          # the array's own MSB error must not be counted twice
        parameters.shares = list(lines / lines.sum() * 0.8)
        parameters.offset_v = fit.fit_offset(offset_lsb, parameters.shares, 1.0)
        threshold = 0.5 + offset_lsb / 256
        codes = sar_model.convert(parameters, [threshold - 0.01 / 256, threshold + 0.01 / 256])
        assert list(codes) == [127, 128]


# SAMPLER
def test_tracking_table_levels_and_rows():
    delays = np.tile(np.arange(1, 10) * 1e-9, (40, 1))
    levels, rows = fit.tracking_table(delays, 1.0)
    assert levels[0] == pytest.approx(0.0125) and levels[-1] == pytest.approx(0.9875)
    assert len(rows) == 9 and rows[8][0] == pytest.approx(9e-9)
    with pytest.raises(ModelError, match="shape"):
        fit.tracking_table(delays[:, :8], 1.0)
    with pytest.raises(ModelError, match="outside"):
        fit.tracking_table(-delays, 1.0)


# SETTLING AND SUPPLY
def test_settle_tau_of_a_known_step():
    tau = fit.settle_tau(70e-9, 10e-9, 0.5, 1.0)
    assert tau == pytest.approx(60e-9 / math.log(512), rel=1e-9)
    with pytest.raises(ModelError, match="after the hold-off"):
        fit.settle_tau(10e-9, 70e-9, 0.5, 1.0)
    with pytest.raises(ModelError, match="tolerance"):
        fit.settle_tau(70e-9, 10e-9, 0.0005, 1.0)


def test_trial_time_and_supply_coupling_signs():
    assert fit.trial_time(17e-9) == pytest.approx(483e-9)
    with pytest.raises(ModelError):
        fit.trial_time(600e-9)
    assert fit.supply_coupling(0.65) == pytest.approx(-0.65e-3 / 0.24)
    assert fit.supply_coupling(-0.65) == pytest.approx(0.65e-3 / 0.24)
