import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bias_loop_post  # noqa: E402
import bias_startup_post  # noqa: E402
import bias_supply_post  # noqa: E402
import measure  # noqa: E402


# SUPPLY SWEEP
def transient(level):
    time = np.linspace(0, 5e-6, 51)
    return np.column_stack([time, np.full_like(time, level)])


def sweep(values):
    supply = np.linspace(1.08, 1.32, len(values))
    return np.column_stack([supply, values])


def test_supply_change_of_a_known_spread():
    values = np.linspace(245e-9, 255e-9, 13)
    change, mean = bias_supply_post.current_change(sweep(values), transient(245e-9), transient(255e-9))
    assert change == pytest.approx(4.0, rel=1e-6)
    assert mean == pytest.approx(250e-9)


def test_supply_change_picks_the_spread_in_either_order():
    rising = np.array([240e-9, 250e-9, 260e-9, 250e-9, 245e-9])
    falling = rising[::-1].copy()
    first, _ = bias_supply_post.current_change(sweep(rising), transient(240e-9), transient(245e-9))
    second, _ = bias_supply_post.current_change(sweep(falling), transient(245e-9), transient(240e-9))
    assert first == pytest.approx(second)
    assert first == pytest.approx(100 * 20e-9 / np.mean(rising))


def test_supply_sweep_disagreeing_with_transient_fails():
    values = np.full(13, 250e-9)
    with pytest.raises(measure.MeasureError):
        bias_supply_post.current_change(sweep(values), transient(200e-9), transient(250e-9))


def test_supply_sweep_short_of_the_range_or_off_fails():
    values = np.full(13, 250e-9)
    short = np.column_stack([np.linspace(1.08, 1.2, 13), values])
    with pytest.raises(measure.MeasureError):
        bias_supply_post.current_change(short, transient(250e-9), transient(250e-9))
    values[4] = 0.0
    with pytest.raises(measure.MeasureError):
        bias_supply_post.current_change(sweep(values), transient(250e-9), transient(250e-9))


def test_supply_post_fails_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        bias_supply_post.main()


# START-UP
def startup_record(tau=200e-9, final=250e-9, edge=1e-6, kick=10e-6, end=14e-6, supply=1.2):
    time = np.arange(0, end, 1e-9)
    enable = np.clip((time - edge + 1e-9) / 2e-9, 0, 1) * supply
    current = np.where(time > edge, final * (1 - np.exp(-(time - edge) / tau)), 0.0)
    dip = np.where(time > kick, 0.2 * final * np.exp(-(time - kick) / tau), 0.0)
    return np.column_stack([time, current - dip, enable])


def test_startup_of_a_known_exponential():
    settle, recovery = bias_startup_post.startup_figures(startup_record())
    assert settle == pytest.approx(200e-9 * math.log(20), abs=3e-9)
    assert recovery == pytest.approx(200e-9 * math.log(4), abs=3e-9)


def test_startup_slower_loop_gives_longer_time():
    fast, _ = bias_startup_post.startup_figures(startup_record(tau=100e-9))
    slow, _ = bias_startup_post.startup_figures(startup_record(tau=400e-9))
    assert slow == pytest.approx(4 * fast, rel=0.02)


def test_startup_with_falling_enable_fails():
    data = startup_record()
    data[:, 2] = data[::-1, 2]
    with pytest.raises(measure.MeasureError):
        bias_startup_post.startup_figures(data)


def test_startup_that_never_starts_fails():
    data = startup_record()
    data[:, 1] = 1e-12
    with pytest.raises(measure.MeasureError):
        bias_startup_post.startup_figures(data)


def test_startup_that_moves_after_the_kick_fails():
    data = startup_record()
    data[data[:, 0] > 10e-6, 1] *= 0.9
    with pytest.raises(measure.MeasureError):
        bias_startup_post.startup_figures(data)


def test_startup_post_fails_on_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "startup.dat").write_text("0 1 0 2\n1e-9 x 1e-9 2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        bias_startup_post.main()


# LOOP GAIN
def runs_for(loop, ratio):
    """Probe readings that a loop gain and an impedance ratio Zx/Zg give at the break."""
    forward = loop * (1 + ratio)
    voltage_ratio = forward + ratio
    current_ratio = (1 + forward) / ratio
    gate = 1 / (1 + voltage_ratio)
    drain = -voltage_ratio * gate
    probe = current_ratio / (1 + current_ratio)
    return drain, gate, probe


def two_pole(frequency, gain=1e4, first=10.0, second=1e5):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def columns(frequency, drain, gate, probe):
    voltage = np.column_stack([frequency, drain.real, drain.imag, gate.real, gate.imag])
    current = np.column_stack([frequency, probe.real, probe.imag])
    return voltage, current


def test_loop_gain_recovered_from_double_injection():
    frequency = np.logspace(-1, 8, 181)
    loop = two_pole(frequency)
    ratio = 0.3 + 1j * frequency / 1e6
    _, recovered = bias_loop_post.return_ratio(*columns(frequency, *runs_for(loop, ratio)))
    assert np.allclose(recovered, loop, rtol=1e-9)


def test_phase_margin_of_a_known_two_pole_loop():
    # unity gain where the second pole sits gives 45 degrees
    frequency = np.logspace(-2, 8, 2001)
    loop = two_pole(frequency, gain=1e4 * math.sqrt(2), first=10.0, second=1e5)
    margin, gain_db, crossing = bias_loop_post.loop_figures(frequency, loop)
    assert margin == pytest.approx(45.0, abs=1.0)
    assert gain_db == pytest.approx(20 * math.log10(1e4 * math.sqrt(2)), abs=0.01)
    assert crossing == pytest.approx(1e5, rel=0.03)


def test_positive_loop_fails():
    frequency = np.logspace(-1, 8, 181)
    with pytest.raises(measure.MeasureError):
        bias_loop_post.loop_figures(frequency, -two_pole(frequency))


def test_loop_runs_of_different_frequencies_fail():
    frequency = np.logspace(-1, 8, 181)
    voltage, current = columns(frequency, *runs_for(two_pole(frequency), 0.3))
    current[:, 0] *= 1.1
    with pytest.raises(measure.MeasureError):
        bias_loop_post.return_ratio(voltage, current)


def test_loop_post_fails_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        bias_loop_post.main()
