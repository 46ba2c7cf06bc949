import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dac_settle_post  # noqa: E402
import measure  # noqa: E402

QUARTER_LSB = 1.0 / 1024


def record(tau=2e-9, delay=10e-9, step=0.48, fall=1e-6, end=2e-6, supply=1.08):
    time = np.arange(0, end, 0.1e-9)
    sample = np.where(time < fall, supply, np.clip(supply * (1 - (time - fall) / 2e-9), 0, supply))
    start = fall + delay
    top = 0.45 + np.where(time > start, step * (1 - np.exp(-(time - start) / tau)), 0.0)
    return np.column_stack([time, top, sample])


def test_settle_of_a_known_exponential():
    # the edge is taken at the 50% point of a 2 ns fall
    expected = -1e-9 + 10e-9 + 2e-9 * math.log(0.48 / QUARTER_LSB)
    assert dac_settle_post.msb_settle(record(), 1.0) == pytest.approx(expected, abs=0.3e-9)


def test_settle_scales_with_the_time_constant():
    fast = dac_settle_post.msb_settle(record(tau=2e-9, delay=0), 1.0)
    slow = dac_settle_post.msb_settle(record(tau=4e-9, delay=0), 1.0)
    assert slow + 1e-9 == pytest.approx(2 * (fast + 1e-9), rel=0.02)


def test_settle_tolerance_follows_vref():
    tight = dac_settle_post.msb_settle(record(), 0.5)
    loose = dac_settle_post.msb_settle(record(), 1.0)
    assert tight - loose == pytest.approx(2e-9 * math.log(2), abs=0.3e-9)


def test_rising_sample_fails():
    data = record()
    data[:, 2] = data[::-1, 2]
    with pytest.raises(measure.MeasureError):
        dac_settle_post.msb_settle(data, 1.0)


def test_msb_that_does_not_switch_fails():
    with pytest.raises(measure.MeasureError):
        dac_settle_post.msb_settle(record(step=0.01), 1.0)
    with pytest.raises(measure.MeasureError):
        dac_settle_post.msb_settle(record(step=-0.48), 1.0)


def test_post_fails_on_missing_inputs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    with pytest.raises(measure.MeasureError):
        dac_settle_post.main()
    monkeypatch.delenv("SIGNOFF_VREF")
    with pytest.raises(measure.MeasureError):
        dac_settle_post.main()


def test_settle_from_a_sample_that_rises_first():
    data = record()
    low = data[:, 0] < 0.3e-6
    data[low, 2] = 0.0
    expected = -1e-9 + 10e-9 + 2e-9 * math.log(0.48 / QUARTER_LSB)
    assert dac_settle_post.msb_settle(data, 1.0) == pytest.approx(expected, abs=0.3e-9)


def test_sample_that_never_rises_fails():
    data = record()
    data[:, 2] = 0.0
    with pytest.raises(measure.MeasureError):
        dac_settle_post.msb_settle(data, 1.0)
