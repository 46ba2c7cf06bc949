import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import comparator_timing_post as timing  # noqa: E402
from measure import MeasureError  # noqa: E402

SUPPLY = 1.2
STEP = 0.01e-9
PERIOD = 40e-9
HIGH = 20e-9
START = 10e-9
RAMP = 0.2e-9


# SYNTHETIC RECORDS
def ramp(time, at, rising):
    """A 0 to SUPPLY ramp of RAMP that starts at the given time."""
    share = np.clip((time - at) / RAMP, 0, 1)
    return SUPPLY * (share if rising else 1 - share)


def completion_record(decisions, delays, lags, falls, skip=None, early=None):
    """clk pulses; at each rising edge dp or dn moves after its delay, done rises a lag after dp
    or dn ends its ramp and falls a while after clk falls."""
    count = len(decisions)
    time = np.arange(0, START + count * PERIOD + 5e-9, STEP)
    clk = np.zeros_like(time)
    done = np.zeros_like(time)
    dp = np.zeros_like(time)
    state = 0
    for number, decision in enumerate(decisions):
        edge = START + number * PERIOD
        fall = edge + HIGH
        clk += ramp(time, edge - RAMP / 2, True) - ramp(time, fall - RAMP / 2, True)
        moved = edge + delays[number % len(delays)]
        window = time >= moved
        if decision != state:
            dp = np.where(window, ramp(time, moved, decision == 1), dp)
            state = decision
        if skip == number:
            continue
        rise_at = moved + RAMP + lags[number % len(lags)] - RAMP / 2
        if early == number:
            rise_at = moved - RAMP
        fall_at = fall + falls[number % len(falls)] - RAMP / 2
        done += ramp(time, rise_at, True) - ramp(time, fall_at, True)
    return time, clk, dp, SUPPLY - dp, done


DECISIONS = [1, 0, 1, 1, 0, 0]


# COMPLETION
def test_known_delays_and_margin():
    record = completion_record(DECISIONS, [1e-9], [0.3e-9], [0.5e-9])
    figures = timing.completion_figures(timing.completion(*record))
    assert figures["done_rise_ns"] == pytest.approx(1.0 + 0.2 + 0.3, abs=0.02)
    # dp is within a tenth of its swing 0.02 ns before its ramp ends
    assert figures["done_margin_ns"] == pytest.approx(0.3 + 0.02, abs=0.02)
    assert figures["done_fall_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["done_missing"] == 0


def test_worst_delays_in_either_order():
    for delays, lags, falls in (([1e-9, 2e-9], [0.3e-9, 0.6e-9], [0.5e-9, 0.9e-9]),
                                ([2e-9, 1e-9], [0.6e-9, 0.3e-9], [0.9e-9, 0.5e-9])):
        figures = timing.completion_figures(timing.completion(*completion_record(DECISIONS, delays, lags, falls)))
        assert figures["done_rise_ns"] == pytest.approx(2.0 + 0.2 + 0.6, abs=0.02)
        assert figures["done_fall_ns"] == pytest.approx(0.9, abs=0.02)
        # the smallest lead, from the trials whose output moved
        assert figures["done_margin_ns"] == pytest.approx(0.3 + 0.02, abs=0.02)


def test_done_ahead_of_dp_reads_a_negative_margin():
    record = completion_record(DECISIONS, [1e-9], [0.3e-9], [0.5e-9], early=1)
    figures = timing.completion_figures(timing.completion(*record))
    assert figures["done_margin_ns"] < -0.1


def test_missing_done_is_counted():
    record = completion_record(DECISIONS, [1e-9], [0.3e-9], [0.5e-9], skip=2)
    assert timing.completion_figures(timing.completion(*record))["done_missing"] == 1


def test_done_high_before_the_edge_fails():
    time, clk, dp, dn, done = completion_record(DECISIONS, [1e-9], [0.3e-9], [0.5e-9])
    with pytest.raises(MeasureError):
        timing.completion(time, clk, dp, dn, np.full_like(done, SUPPLY))


def test_flat_clock_or_silent_done_fails():
    time, clk, dp, dn, done = completion_record(DECISIONS, [1e-9], [0.3e-9], [0.5e-9])
    with pytest.raises(MeasureError):
        timing.completion(time, np.zeros_like(clk), dp, dn, done)
    with pytest.raises(MeasureError):
        timing.completion_figures(timing.completion(time, clk, dp, dn, np.zeros_like(done)))


def test_main_needs_the_done_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "comparator_done.dat").write_text("0 0 0 0 0 0 0 0\n1e-9 0 1 garbled 1 1 0 0\n")
    with pytest.raises(MeasureError):
        timing.read_wrdata(tmp_path / "comparator_done.dat", columns=4)
    with pytest.raises(MeasureError):
        timing.main()


# LAG OF DONE BEHIND DP AND DN
# dp and dn cross half the swing half a ramp after they start to move, and done a lag after they end.
def test_known_lag_behind_dp_and_dn():
    record = completion_record(DECISIONS, [1e-9], [1.2e-9], [0.5e-9])
    lags = timing.done_lags(*record)
    assert len(lags) == 4
    assert timing.done_lead(lags) == pytest.approx(1.2e-9 + RAMP / 2, abs=0.02e-9)


@pytest.mark.parametrize("lags", [[1.5e-9, 0.6e-9], [0.6e-9, 1.5e-9]])
def test_least_lag_in_either_order(lags):
    record = completion_record([1, 0, 1, 0], [1e-9], lags, [0.5e-9])
    assert timing.done_lead(timing.done_lags(*record)) == pytest.approx(0.6e-9 + RAMP / 2, abs=0.02e-9)


def test_lag_keeps_the_side_that_dp_took():
    record = completion_record([1, 0, 1, 0], [1e-9], [1.5e-9, 0.6e-9], [0.5e-9])
    sides = [(round(lag * 1e9, 1), dp_high) for lag, dp_high in timing.done_lags(*record)]
    assert sides == [(1.6, True), (0.7, False), (1.6, True), (0.7, False)]


def test_done_ahead_of_dp_reads_a_negative_lag():
    record = completion_record(DECISIONS, [1e-9], [1.2e-9], [0.5e-9], early=1)
    assert timing.done_lead(timing.done_lags(*record)) < -0.1e-9


def test_one_sign_only_fails():
    record = completion_record([1, 1, 1], [1e-9], [1.2e-9], [0.5e-9])
    with pytest.raises(MeasureError, match="low"):
        timing.done_lead(timing.done_lags(*record))


def test_one_output_turning_alone_fails():
    time, clk, dp, dn, done = completion_record(DECISIONS, [1e-9], [1.2e-9], [0.5e-9])
    with pytest.raises(MeasureError, match="only one"):
        timing.done_lags(time, clk, dp, np.zeros_like(dn), done)


def test_lag_needs_a_clock():
    time, clk, dp, dn, done = completion_record(DECISIONS, [1e-9], [1.2e-9], [0.5e-9])
    with pytest.raises(MeasureError, match="swing"):
        timing.done_lags(time, np.zeros_like(clk), dp, dn, done)
