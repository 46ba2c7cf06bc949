import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import sampler_track_post as track  # noqa: E402
import vcm_loop_post as loop  # noqa: E402


# STAIRCASE WITH KNOWN DELAYS
def staircase(delays_by_line, steps=4, step_time=1e-6, height=0.025, points=200001):
    """Source steps and first-order line responses, each line with its own delay per step."""
    time = np.linspace(0, (steps + 1) * step_time, points)
    source = np.zeros_like(time)
    lines = np.zeros((len(delays_by_line), time.size))
    for step in range(steps):
        start = (step + 1) * step_time
        after = time >= start
        source[after] += height
        for index, delays in enumerate(delays_by_line):
            tau = delays[step]
            lines[index, after] += height * (1 - np.exp(-(time[after] - start) / tau))
    return np.column_stack([time, source] + list(lines))


def test_step_delay_recovers_a_known_time_constant():
    data = staircase([[2e-9, 2e-9, 2e-9, 2e-9]], steps=4)
    time, source, line = data[:, 0], data[:, 1], data[:, 2]
    delay = track.step_delay(time, source, line, 2e-6 - 5e-9, 3e-6 - 5e-9)
    assert delay == pytest.approx(2e-9, rel=0.02)


def test_delays_table_picks_the_spread_of_each_line():
    fast = [2e-9, 3e-9, 2e-9, 2e-9]
    slow = [4e-9, 4e-9, 6e-9, 4e-9]
    steady = [[3e-9] * 4] * (track.LINES - 2)
    table = track.delays(staircase([fast, slow] + steady), steps=4, step_time=1e-6)
    spreads = table.max(axis=0) - table.min(axis=0)
    assert spreads[:2] == pytest.approx([1e-9, 2e-9], rel=0.05)
    assert spreads[2:] == pytest.approx([0] * (track.LINES - 2), abs=5e-11)
    table = track.delays(staircase([slow, fast] + steady), steps=4, step_time=1e-6)
    assert (table.max(axis=0) - table.min(axis=0))[:2] == pytest.approx([2e-9, 1e-9], rel=0.05)
    assert table.max() == pytest.approx(6e-9, rel=0.02)


def test_step_delay_rejects_a_line_that_leads():
    data = staircase([[2e-9] * 4], steps=4)
    time, source, line = data[:, 0], data[:, 1], data[:, 2]
    with pytest.raises(measure.MeasureError):
        track.step_delay(time, line, source, 2e-6 - 5e-9, 3e-6 - 5e-9)


def test_step_delay_rejects_a_missing_step():
    time = np.linspace(0, 2e-6, 4000)
    flat = np.full_like(time, 0.3)
    with pytest.raises(measure.MeasureError):
        track.step_delay(time, flat, flat, 1e-6, 1.9e-6)


def test_track_rejects_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "track.dat").write_text("0 0.1 0 0.1\n1e-9 nan? 1e-9 0.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        track.main()


def test_track_rejects_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        track.main()


# LOOP GAIN
def write_loop(path, frequency, gain):
    rows = [f"{f:.9e} {g.real:.9e} {f:.9e} {g.imag:.9e}" for f, g in zip(frequency, gain)]
    path.write_text("\n".join(rows) + "\n")


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def expected_margin(dc_gain, first, second):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(two_pole(middle, dc_gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return 180 - np.degrees(np.arctan(low / first) + np.arctan(low / second))


def test_loop_margins_of_known_loops(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(1, 9, 800)
    write_loop(tmp_path / "loop_high.dat", frequency, two_pole(frequency, 1000, 1e3, 0.5e6))
    write_loop(tmp_path / "loop_low.dat", frequency, two_pole(frequency, 1000, 1e3, 1e9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loop.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    high = expected_margin(1000, 1e3, 0.5e6)
    assert 30 < high < 60
    assert float(printed["phase_margin_high_deg"]) == pytest.approx(high, abs=1.0)
    assert float(printed["phase_margin_low_deg"]) == pytest.approx(expected_margin(1000, 1e3, 1e9), abs=1.0)


def test_loop_rejects_a_missing_state(tmp_path, monkeypatch):
    frequency = np.logspace(1, 9, 100)
    write_loop(tmp_path / "loop_high.dat", frequency, two_pole(frequency, 1000, 1e3, 1e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        loop.main()
