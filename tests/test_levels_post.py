import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import levels_post  # noqa: E402
import measure  # noqa: E402

VDD = 1.2


def strobes(codes, valid=True, glitch=None):
    """A record sampled every 0.5 us with each word on the bus for a whole conversion."""
    time = np.arange(0, 10e-6 * len(codes) + 14e-6, 0.5e-6)
    data = np.zeros((len(time), 10))
    data[:, 0] = time
    for index, code in enumerate(codes):
        start = 13.5e-6 + index * 10e-6
        inside = (time >= start) & (time < start + 10e-6)
        strobe = inside & (time < start + 1e-6)
        data[strobe, 1] = VDD if valid else 0.0
        for bit in range(8):
            if code >> (7 - bit) & 1:
                data[inside, 2 + bit] = VDD
    if glitch is not None:
        data[np.argmin(np.abs(time - 14e-6)), 2 + glitch] = 0.5 * VDD
    return data


def test_codes_are_read_msb_first():
    codes = [1, 128, 254, 0x5A]
    data = strobes(codes)
    assert levels_post.read_codes(data, VDD, count=4) == codes


def test_worst_error_in_both_directions():
    assert levels_post.worst_error([2, 254], levels=[1, 254]) == 1
    assert levels_post.worst_error([1, 251], levels=[1, 254]) == 3
    assert levels_post.worst_error([4, 254], levels=[1, 254]) == 3


def test_missing_strobe_is_a_missing_word():
    assert levels_post.read_codes(strobes([1, 2], valid=False), VDD, count=2) == [None, None]


def test_missing_word_counts_as_the_whole_range():
    assert levels_post.worst_error([1, None], levels=[1, 254]) == 256
    assert levels_post.worst_error([None, 254], levels=[1, 254]) == 256


def test_record_that_ends_before_a_strobe_fails():
    with pytest.raises(measure.MeasureError):
        levels_post.read_codes(strobes([1, 2]), VDD, count=3)


def test_half_level_bit_fails():
    with pytest.raises(measure.MeasureError):
        levels_post.read_codes(strobes([255], glitch=3), VDD, count=1)


def test_wrong_column_count_fails():
    with pytest.raises(measure.MeasureError):
        levels_post.read_codes(strobes([1])[:, :9], VDD, count=1)


def test_code_count_must_match():
    with pytest.raises(measure.MeasureError):
        levels_post.worst_error([1, 2, 3])


def test_analysis_time_from_the_log():
    log = "junk\nTotal analysis time (seconds) = 123.5\nTransient analysis time = 120\n"
    assert levels_post.analysis_seconds(log) == pytest.approx(123.5)
    with pytest.raises(measure.MeasureError):
        levels_post.analysis_seconds("no time here")
