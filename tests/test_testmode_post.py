import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import testmode_post  # noqa: E402


def log(conversion, test):
    return (f"noise\ntester: conversion_threshold_code = {conversion}\nmore\n"
            f"tester: test_mode_threshold_code = {test}\n")


def test_thresholds_in_order():
    assert testmode_post.thresholds(log(32800, 32700)) == (32800, 32700)


def test_difference_is_in_lsb_either_way():
    assert testmode_post.difference_lsb(32768, 32768 + 128) == pytest.approx(0.5)
    assert testmode_post.difference_lsb(32768 + 128, 32768) == pytest.approx(0.5)
    assert testmode_post.difference_lsb(32768, 32768 + 512) == pytest.approx(2.0)


def test_missing_or_repeated_line_fails():
    with pytest.raises(measure.MeasureError):
        testmode_post.thresholds("tester: conversion_threshold_code = 5\n")
    with pytest.raises(measure.MeasureError):
        testmode_post.thresholds(log(1, 2) + "tester: test_mode_threshold_code = 3\n")
    with pytest.raises(measure.MeasureError):
        testmode_post.thresholds(log("x", 2))
