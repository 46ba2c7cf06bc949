import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cdac_weights_post  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UNIT_MV = 3.75


def ideal_steps(unit=UNIT_MV):
    return [unit * 2 ** bit for bit in range(8)]


def log_text(steps, coupling=2.0, vcmh_step=100.0, vref=1.0):
    lines = [f"step{bit}_mv = {step}" for bit, step in enumerate(steps)]
    lines += [f"vcmh_coupling_mv = {coupling}", f"vcmh_step_mv = {vcmh_step}", f"vref_v = {vref}"]
    return "\n".join(lines) + "\n"


def run_post(tmp_path, monkeypatch, text):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    cdac_weights_post.main()


# WEIGHTS
def test_ideal_binary_steps_have_no_error():
    assert cdac_weights_post.weight_errors(ideal_steps()) == pytest.approx([0.0] * 8, abs=1e-9)


def test_one_extra_unit_on_the_msb():
    steps = ideal_steps()
    steps[7] += UNIT_MV
    errors = cdac_weights_post.weight_errors(steps)
    assert errors[7] == pytest.approx(129 * 255 / 256 - 128)
    assert errors[0] == pytest.approx(255 / 256 - 1)


def test_one_missing_unit_on_the_msb_has_the_other_sign():
    steps = ideal_steps()
    steps[7] -= UNIT_MV
    assert cdac_weights_post.weight_errors(steps)[7] == pytest.approx(127 * 255 / 254 - 128)


def test_a_doubled_bit_is_far_off():
    steps = ideal_steps()
    steps[6] *= 2
    errors = cdac_weights_post.weight_errors(steps)
    assert errors[6] == pytest.approx(128 * 255 / 319 - 64)
    assert errors[6] > 30


def test_errors_do_not_depend_on_the_attenuation():
    assert cdac_weights_post.weight_errors(ideal_steps(2.0)) == pytest.approx([0.0] * 8, abs=1e-9)


def test_dead_or_inverted_bits_fail():
    steps = ideal_steps()
    steps[3] = 0.0
    with pytest.raises(measure.MeasureError):
        cdac_weights_post.weight_errors(steps)
    steps[3] = -30.0
    with pytest.raises(measure.MeasureError):
        cdac_weights_post.weight_errors(steps)
    with pytest.raises(measure.MeasureError):
        cdac_weights_post.weight_errors(ideal_steps()[:7])


# PARASITIC SHARE
def test_parasitic_share_of_a_known_split():
    # bottom plates 0.9 of vtop's capacitance, vcmh 0.02, the rest 0.08
    steps = [0.9e3 * 255 / 256 * 2 ** bit / 255 for bit in range(8)]
    vss, vcmh = cdac_weights_post.parasitic_share(steps, 2.0, 100.0, 1.0)
    assert vss == pytest.approx(0.08 / 0.9)
    assert vcmh == pytest.approx(0.02 / 0.9)


def test_parasitic_share_follows_vref():
    steps = [0.9e3 * 255 / 256 * 2 ** bit / 255 for bit in range(8)]
    vss, _ = cdac_weights_post.parasitic_share([step / 2 for step in steps], 2.0, 100.0, 0.5)
    assert vss == pytest.approx(0.08 / 0.9)
    with pytest.raises(measure.MeasureError):
        cdac_weights_post.parasitic_share(steps, 2.0, 100.0, 0.25)


def test_parasitic_share_refuses_a_dead_array_or_a_bad_vcmh_step():
    with pytest.raises(measure.MeasureError):
        cdac_weights_post.parasitic_share(ideal_steps(0.01), 2.0, 100.0, 1.0)
    with pytest.raises(measure.MeasureError):
        cdac_weights_post.parasitic_share(ideal_steps(), 2.0, 0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        cdac_weights_post.parasitic_share(ideal_steps(), -2.0, 100.0, 1.0)


# POST SCRIPT
def test_post_on_the_extracted_case(tmp_path, monkeypatch, capsys):
    run_post(tmp_path, monkeypatch, (CASES / "cdac_weights_tt.log").read_text())
    printed = capsys.readouterr().out
    assert measure.figure_in_text(printed, "weight_error7_lsb", "output") == pytest.approx(
        480.356 / (957.9623 / 255) - 128, abs=1e-4)
    assert measure.figure_in_text(printed, "weight_error_lsb", "output") == pytest.approx(0.13403, abs=1e-4)
    assert measure.figure_in_text(printed, "vtop_parasitic_pct", "output") == pytest.approx(1.8798, abs=1e-3)


def test_post_fails_on_missing_or_garbled_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        cdac_weights_post.main()
    text = log_text(ideal_steps())
    for broken in (text.replace("step3_mv = 30.0\n", ""), text.replace("step3_mv = 30.0", "step3_mv = nan?"),
                   text + "step5_mv = 120.0\n", text.replace("vref_v = 1.0\n", "")):
        assert broken != text
        with pytest.raises(measure.MeasureError):
            run_post(tmp_path, monkeypatch, broken)
