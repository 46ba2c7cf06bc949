import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dac_settle_post  # noqa: E402
import measure  # noqa: E402

CODE_STEP = 2.9e-3
BAND = CODE_STEP / 4
FIRST_FALL = 2e-6
FRAME = 3.2e-6


def trial(time, start, step, tau):
    elapsed = np.maximum(time - start, 0.0)
    return np.where(time > start, step * (1 - np.exp(-elapsed / tau)), 0.0)


def record(zero_tau=2e-9, full_tau=3e-9, delay=10e-9, steps=(0.46, -0.45), code_step=CODE_STEP,
           frames=4, supply=1.08):
    """Four frames as the deck drives them: sample high for 2 us, then 1.2 us of MSB trial."""
    time = np.arange(0, FIRST_FALL + frames * FRAME, 0.5e-9)
    sample = np.zeros_like(time)
    top = np.full_like(time, 0.45)
    levels = [(steps[0], zero_tau), (steps[1], full_tau), (2 * code_step, 2e-9), (-2 * code_step, 2e-9)]
    for frame, (step, tau) in enumerate(levels[:frames]):
        fall = FIRST_FALL + frame * FRAME
        rise = fall - 2e-6
        ramp = np.clip(supply * (1 - (time - fall) / 2e-9), 0, supply)
        sample = np.where((time >= rise) & (time < fall + 2e-9), np.minimum(supply, ramp), sample)
        span = (time >= fall) & (time < fall + 1.2e-6)
        top = np.where(span, 0.45 + trial(time, fall + delay, step, tau), top)
    reference = np.full_like(time, 0.45)
    return np.column_stack([time, top, sample, reference])


def expected(step, tau, band=BAND, delay=10e-9):
    # the edge is taken at the 50% point of a 2 ns fall
    return -1e-9 + delay + tau * math.log(abs(step) / band)


def test_settle_of_known_exponentials_in_both_directions():
    result = dac_settle_post.msb_settle(record(), 1.0)
    assert result["zero"] == pytest.approx(expected(0.46, 2e-9), abs=0.6e-9)
    assert result["full"] == pytest.approx(expected(0.45, 3e-9), abs=0.6e-9)
    assert result["code_step"] == pytest.approx(CODE_STEP, rel=1e-3)


def test_worst_is_either_frame():
    slow_full = dac_settle_post.msb_settle(record(zero_tau=2e-9, full_tau=6e-9), 1.0)
    slow_zero = dac_settle_post.msb_settle(record(zero_tau=6e-9, full_tau=2e-9), 1.0)
    assert slow_full["full"] > slow_full["zero"]
    assert slow_zero["zero"] > slow_zero["full"]
    assert slow_full["full"] == pytest.approx(slow_zero["zero"], abs=0.6e-9)


def test_settle_scales_with_the_time_constant():
    fast = dac_settle_post.msb_settle(record(full_tau=2e-9, delay=0), 1.0)["full"]
    slow = dac_settle_post.msb_settle(record(full_tau=4e-9, delay=0), 1.0)["full"]
    assert slow + 1e-9 == pytest.approx(2 * (fast + 1e-9), rel=0.03)


def test_band_is_a_quarter_of_the_code_step():
    coarse = dac_settle_post.msb_settle(record(code_step=3.8e-3), 1.0)
    fine = dac_settle_post.msb_settle(record(code_step=2.0e-3), 1.0)
    assert fine["zero"] - coarse["zero"] == pytest.approx(2e-9 * math.log(1.9), abs=0.6e-9)
    assert fine["zero"] == pytest.approx(expected(0.46, 2e-9, band=0.5e-3), abs=0.6e-9)
    assert coarse["code_step"] == pytest.approx(3.8e-3, rel=1e-3)


def test_slow_recovery_after_the_step():
    # vtop steps down at once, is pulled 32 mV above its final value and comes back in 250 ns
    data = record(full_tau=1e-9)
    time, top = data[:, 0], data[:, 1]
    fall = FIRST_FALL + FRAME
    recovery = (time > fall) & (time < fall + 250e-9)
    top[recovery] += 32e-3 * (1 - (time[recovery] - fall) / 250e-9)
    result = dac_settle_post.msb_settle(data, 1.0)
    assert result["full"] * 1e9 == pytest.approx(250 * (1 - BAND / 32e-3) - 1, abs=1.0)
    assert result["zero"] < 50e-9


def test_step_in_the_wrong_direction_fails():
    with pytest.raises(measure.MeasureError):
        dac_settle_post.msb_settle(record(steps=(-0.46, -0.45)), 1.0)
    with pytest.raises(measure.MeasureError):
        dac_settle_post.msb_settle(record(steps=(0.46, 0.45)), 1.0)
    with pytest.raises(measure.MeasureError):
        dac_settle_post.msb_settle(record(steps=(0.46, 0.01)), 1.0)


def test_inputs_near_half_scale_in_the_wrong_order_fail():
    with pytest.raises(measure.MeasureError):
        dac_settle_post.msb_settle(record(code_step=-CODE_STEP), 1.0)


def test_code_step_is_read_against_vcmh():
    # the last frame samples a Vcm 3 mV low, which moves vtop and vcmh alike
    data = record()
    last = data[:, 0] > FIRST_FALL + 3 * FRAME - 2e-6
    data[last, 1] -= 3e-3
    data[last, 3] -= 3e-3
    assert dac_settle_post.msb_settle(data, 1.0)["code_step"] == pytest.approx(CODE_STEP, rel=1e-3)


def test_code_step_far_from_an_lsb_fails():
    with pytest.raises(measure.MeasureError):
        dac_settle_post.msb_settle(record(code_step=CODE_STEP / 2), 1.0)
    with pytest.raises(measure.MeasureError):
        dac_settle_post.msb_settle(record(), 0.5)


def test_missing_frame_fails():
    with pytest.raises(measure.MeasureError):
        dac_settle_post.msb_settle(record(frames=3), 1.0)


def test_sample_that_never_rises_fails():
    data = record()
    data[:, 2] = 0.0
    with pytest.raises(measure.MeasureError):
        dac_settle_post.msb_settle(data, 1.0)


def test_ringing_to_the_end_of_the_frame_fails():
    data = record()
    time, top = data[:, 0], data[:, 1]
    fall = FIRST_FALL
    frame = (time > fall + 20e-9) & (time < fall + 1.2e-6)
    top[frame] += 5e-3 * np.sin(2 * math.pi * (time[frame] - fall) / 7.3e-9)
    with pytest.raises(measure.MeasureError):
        dac_settle_post.msb_settle(data, 1.0)


def test_post_fails_on_missing_or_garbled_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    with pytest.raises(measure.MeasureError):
        dac_settle_post.main()
    (tmp_path / "settle.dat").write_text("1e-6 0.45 1e-6 nan\n")
    with pytest.raises(measure.MeasureError):
        dac_settle_post.main()
    np.savetxt(tmp_path / "settle.dat", np.column_stack([record()[:, 0], record()[:, 1]] * 2))
    with pytest.raises(measure.MeasureError):
        dac_settle_post.main()
    monkeypatch.delenv("SIGNOFF_VREF")
    with pytest.raises(measure.MeasureError):
        dac_settle_post.main()
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(measure.MeasureError):
        dac_settle_post.main()


def test_post_prints_the_worst_case(tmp_path, monkeypatch, capsys):
    data = record(zero_tau=2e-9, full_tau=5e-9)
    rows = np.column_stack([data[:, 0], data[:, 1], data[:, 0], data[:, 2], data[:, 0], data[:, 3]])
    np.savetxt(tmp_path / "settle.dat", rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    dac_settle_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["msb_settle_ns"]) == pytest.approx(float(printed["msb_settle_full_ns"]))
    assert float(printed["msb_settle_full_ns"]) == pytest.approx(expected(0.45, 5e-9) * 1e9, abs=0.6)
    assert float(printed["code_step_mv"]) == pytest.approx(CODE_STEP * 1e3, rel=1e-3)
