import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import sar_model  # noqa: E402
from model.sar_model import ModelError  # noqa: E402

IDEAL_SNDR = 6.02 * 8 + 1.76


def with_msb_error(units):
    parameters = sar_model.ideal_parameters()
    lines = np.array([2.0 ** bit for bit in range(8)] + [1.0])
    lines[7] += units
    parameters.shares = list(lines / lines.sum())
    return parameters


# IDEAL CONVERTER
def test_ideal_sndr_is_the_quantisation_limit():
    parameters = sar_model.ideal_parameters()
    vin, slope, frequency = sar_model.coherent_sine(parameters)
    sndr = sar_model.sndr_db(sar_model.convert(parameters, vin, slope), 1019)
    assert sndr == pytest.approx(IDEAL_SNDR, abs=0.2)
    assert 49e3 < frequency < 50e3


def test_ideal_codes_are_the_floor_of_the_input():
    parameters = sar_model.ideal_parameters(parasitic_share=0.2)
    codes = np.arange(256)
    assert list(sar_model.convert(parameters, (codes + 0.5) / 256)) == list(codes)
    assert list(sar_model.convert(parameters, (codes + 0.02) / 256)) == list(codes)


def test_ideal_linearity_is_flat():
    dnl, inl = sar_model.linearity(sar_model.ideal_parameters())
    assert np.abs(dnl).max() < 0.02 and np.abs(inl).max() < 0.02


# WEIGHT ERRORS
def test_large_msb_gives_a_wide_code_below_mid_scale():
    dnl, inl = sar_model.linearity(with_msb_error(+1))
    assert dnl[126] == pytest.approx(1.0, abs=0.05)     # code 127
    assert np.argmax(np.abs(dnl)) == 126
    assert np.abs(np.delete(dnl, 126)).max() < 0.05


def test_small_msb_gives_a_missing_code_below_mid_scale():
    dnl, inl = sar_model.linearity(with_msb_error(-1))
    assert dnl[126] == pytest.approx(-1.0, abs=0.05)
    assert np.argmax(np.abs(dnl)) == 126


def test_msb_error_moves_the_mid_scale_threshold_by_its_size():
    for units, sign in ((+1, 1), (-1, -1)):
        levels = sar_model.transitions(with_msb_error(units))
        lsb = 1 / 257
        assert (levels[127] - levels[126]) / lsb == pytest.approx(1 + sign, abs=0.05)


# NOISE
def test_noise_lowers_sndr_by_its_share_of_the_quantisation_noise():
    parameters = sar_model.ideal_parameters()
    sigma = 0.3
    parameters.comparator_noise_v = sigma * parameters.lsb
    vin, slope, _ = sar_model.coherent_sine(parameters)
    sndr = np.mean([sar_model.sndr_db(sar_model.convert(parameters, vin, slope, seed=seed), 1019)
                    for seed in range(4)])
    expected = IDEAL_SNDR - 10 * math.log10(1 + 12 * sigma ** 2)
    assert sndr == pytest.approx(expected, abs=0.4)


def test_noise_repeats_with_its_seed_and_is_absent_without_one():
    parameters = sar_model.ideal_parameters()
    parameters.comparator_noise_v = 0.5 * parameters.lsb
    vin, slope, _ = sar_model.coherent_sine(parameters)
    first = sar_model.convert(parameters, vin, slope, seed=7)
    assert np.array_equal(first, sar_model.convert(parameters, vin, slope, seed=7))
    assert not np.array_equal(first, sar_model.convert(parameters, vin, slope, seed=8))
    quiet = sar_model.convert(parameters, vin, slope)
    assert np.array_equal(quiet, sar_model.convert(sar_model.ideal_parameters(), vin, slope))


def test_top_plate_ktc():
    parameters = sar_model.ideal_parameters()
    parameters.top_capacitance_f = parameters.vcmh_capacitance_f = 1e-12
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 / 1e-12)
    assert parameters.top_plate_noise_v() == pytest.approx(expected, rel=1e-6)


def test_top_plate_ktc_with_unequal_capacitances():
    parameters = sar_model.ideal_parameters()
    parameters.top_capacitance_f = 2e-12
    parameters.vcmh_capacitance_f = 0.5e-12
    expected = math.sqrt(1.380649e-23 * 300.15 * (1 / 2e-12 + 1 / 0.5e-12))
    assert parameters.top_plate_noise_v() == pytest.approx(expected, rel=1e-6)


def test_ktc_alone_lowers_sndr_by_its_share_of_the_quantisation_noise():
    parameters = sar_model.ideal_parameters()
    sigma = 0.5
    capacitance = 2 * 1.380649e-23 * 300.15 / (sigma * parameters.lsb) ** 2
    parameters.top_capacitance_f = parameters.vcmh_capacitance_f = capacitance
    vin, slope, _ = sar_model.coherent_sine(parameters)
    sndr = np.mean([sar_model.sndr_db(sar_model.convert(parameters, vin, slope, seed=seed), 1019)
                    for seed in range(4)])
    expected = IDEAL_SNDR - 10 * math.log10(1 + 12 * sigma ** 2)
    assert sndr == pytest.approx(expected, abs=0.5)


def test_settling_residue_moves_the_second_trials_thresholds_towards_mid_scale():
    # With exp(-T/tau) = 1/256 the second trial still holds 1/256 of its quarter-scale step, so
    # code 192's threshold falls by 0.25 LSB and code 64's rises by 0.25 LSB.
    parameters = sar_model.ideal_parameters()
    parameters.settle_tau_s = parameters.trial_time_s / math.log(256)
    levels = sar_model.transitions(parameters) / parameters.lsb
    assert levels[191] - 192 == pytest.approx(-0.25, abs=0.02)
    assert levels[63] - 64 == pytest.approx(0.25, abs=0.02)
    assert levels[127] - 128 == pytest.approx(0.0, abs=0.02)


# OFFSET, TRACKING AND SUPPLY
def test_offset_moves_the_threshold_in_its_own_direction():
    lsb = 1 / 256
    for offset, below, above in ((+0.5, 127, 128), (-0.5, 127, 128)):
        parameters = sar_model.ideal_parameters(parasitic_share=0.2)
        parameters.offset_v = offset * lsb * parameters.attenuation
        threshold = 0.5 + offset * lsb
        codes = sar_model.convert(parameters, [threshold - 0.05 * lsb, threshold + 0.05 * lsb])
        assert list(codes) == [below, above]


def test_tracking_delay_samples_the_input_late():
    parameters = sar_model.ideal_parameters()
    delay = 10e-9
    parameters.track_delays_s = [[delay, delay]] * sar_model.LINES
    slope = 0.5 / 256 / delay     # half an LSB of lag
    vin = (np.arange(256) + 0.25) / 256
    codes = sar_model.convert(parameters, vin, slope)
    assert list(codes[1:]) == list(np.arange(255))
    assert list(sar_model.convert(parameters, vin, -slope)) == list(np.arange(256))


def test_supply_step_moves_codes_by_the_coupling():
    parameters = sar_model.ideal_parameters()
    parameters.supply_coupling = 1 / 256 / 0.24    # one LSB of vtop - vcmh for the step
    vin = (np.arange(1, 255) + 0.5) / 256
    lower = sar_model.convert(parameters, vin, supply_step=-0.24)
    assert list(lower) == list(np.arange(2, 256))
    assert list(sar_model.convert(parameters, vin, supply_step=0.24)) == list(np.arange(0, 254))


def test_slow_reference_changes_codes_and_fast_one_does_not():
    vin = (np.arange(256) + 0.5) / 256
    parameters = sar_model.ideal_parameters()
    parameters.settle_tau_s = 20e-9
    assert list(sar_model.convert(parameters, vin)) == list(range(256))
    parameters.settle_tau_s = parameters.trial_time_s / math.log(2)
    assert list(sar_model.convert(parameters, vin)) != list(range(256))


# SPECTRUM
def test_sndr_of_a_known_record():
    cycles, samples = 101, 1024
    phase = 2 * math.pi * cycles * np.arange(samples) / samples
    error = 0.01 * np.sin(3 * phase)
    assert sar_model.sndr_db(np.sin(phase) + error, cycles) == pytest.approx(40.0, abs=0.01)
    with pytest.raises(ModelError):
        sar_model.sndr_db(np.sin(phase), 600)


def test_incoherent_sine_is_refused():
    with pytest.raises(ModelError, match="coherent"):
        sar_model.coherent_sine(sar_model.ideal_parameters(), 2048, 1024)


# PARAMETER FILE
def test_parameter_file_round_trip(tmp_path):
    parameters = with_msb_error(0.5)
    parameters.offset_v = 1e-3
    path = tmp_path / "parameters.json"
    path.write_text(parameters.to_json())
    loaded = sar_model.load_parameters(path)
    assert loaded.shares == pytest.approx(parameters.shares)
    assert loaded.offset_v == pytest.approx(1e-3)
    assert "noise" in json.loads(path.read_text())["note"]


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing parameter file"):
        sar_model.load_parameters(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"vref": 1.0, "shares": [0.5')
    with pytest.raises(ModelError, match="not JSON"):
        sar_model.load_parameters(path)


@pytest.mark.parametrize("name, value, message", [
    ("offset_v", None, "has no offset_v"),
    ("offset_v", "0.001", "not a finite number"),
    ("comparator_noise_v", float("nan"), "not a finite number"),
    ("shares", [0.1] * 8, "has 8 values"),
    ("shares", [0.2] * 9, "add up"),
    ("track_delays_s", [[0.0, 0.0]] * 8, "8 rows"),
    ("vref", -1.0, "outside"),
])
def test_bad_parameter_fails_with_its_name(tmp_path, name, value, message):
    fields = json.loads(sar_model.ideal_parameters().to_json())
    if value is None:
        del fields[name]
    else:
        fields[name] = value
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(fields))
    with pytest.raises(ModelError, match=message):
        sar_model.load_parameters(path)
