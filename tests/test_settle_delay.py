import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import settle_delay_post as post  # noqa: E402

SUPPLY = 1.2
STEP = 0.1e-9
RISES = (1.0e-6, 1.8022e-6, 6.3e-6)
FALLS = (1.8e-6, 5.8e-6, 12.0e-6)


# WAVEFORMS
def square(time, rises, falls, delay_up=(0.0, 0.0, 0.0), delay_down=0.0):
    signal = np.zeros_like(time)
    for rise, fall, up in zip(rises, falls, delay_up):
        signal[(time >= rise + up) & (time < fall + delay_down)] = SUPPLY
    return signal


def record(rise_delays=(100e-9, 120e-9, 110e-9), fall_delay=0.5e-9, charge=200e-15,
           static_low=2e-9, static_high=5e-9):
    time = np.arange(0.0, 12.5e-6, STEP)
    go = square(time, RISES, FALLS)
    settled = square(time, RISES, FALLS, rise_delays, fall_delay)
    current = np.where(go > 0, static_high, static_low)
    pulse = (time >= RISES[1] + 50e-9) & (time < RISES[1] + 150e-9)
    current[pulse] += charge / 100e-9
    return time, go, settled, current


# DELAYS
def test_delays_match_the_edges():
    time, go, settled, _ = record()
    rises, falls = post.delays(time, go, settled)
    assert rises == pytest.approx([100e-9, 120e-9, 110e-9], abs=0.2e-9)
    assert falls == pytest.approx([0.5e-9] * 3, abs=0.2e-9)


@pytest.mark.parametrize("order", [(80e-9, 150e-9, 150e-9), (150e-9, 150e-9, 80e-9)])
def test_shortest_and_longest_in_either_order(order):
    time, go, settled, _ = record(rise_delays=order)
    rises, _ = post.delays(time, go, settled)
    assert rises.min() == pytest.approx(80e-9, abs=0.2e-9)
    assert rises.max() == pytest.approx(150e-9, abs=0.2e-9)


def test_settled_ahead_of_go_fails():
    time, go, settled, _ = record()
    settled = np.where(time < RISES[0] + 10e-9, SUPPLY, settled)
    with pytest.raises(measure.MeasureError, match="high when go rises"):
        post.delays(time, go, settled)


def test_swapped_signals_fail():
    time, go, settled, _ = record()
    with pytest.raises(measure.MeasureError):
        post.delays(time, settled, go)


def test_settled_that_never_rises_fails():
    time, go, _, _ = record()
    with pytest.raises(measure.MeasureError, match="does not rise"):
        post.delays(time, go, np.zeros_like(time))


def test_flat_go_fails():
    time, _, settled, _ = record()
    with pytest.raises(measure.MeasureError, match="does not swing"):
        post.delays(time, np.zeros_like(time), settled)


def test_two_cycles_fail():
    time, go, settled, _ = record()
    go = np.where(time > 6.0e-6, 0.0, go)
    with pytest.raises(measure.MeasureError, match="three cycles"):
        post.delays(time, go, settled)


# SUPPLY
def test_charge_and_static_currents():
    time, go, _, current = record()
    charge, low, high = post.supply_figures(time, go, current)
    assert charge == pytest.approx(200e-15, rel=0.01)
    assert low == pytest.approx(2e-9, rel=0.01)
    assert high == pytest.approx(5e-9, rel=0.01)


def test_static_currents_not_swapped():
    time, go, _, current = record(static_low=7e-9, static_high=1e-9)
    _, low, high = post.supply_figures(time, go, current)
    assert low == pytest.approx(7e-9, rel=0.01)
    assert high == pytest.approx(1e-9, rel=0.01)


# RECOVERY
LSB = 1.0 / 256
GAIN = 20.0
STEPS = (3e-6, 9e-6)
CLIP_V = 0.3


def recovery_record(time_constants=(40e-9, 40e-9), levels=(0.5, -0.5), small=(-0.5 * LSB, 0.5 * LSB)):
    """A saturated input from 0 and from 6 us, then a small one of the other sign from each step.
    The output sits clipped while saturated and then decays to the gain times the small input."""
    time = np.arange(0.0, 12.5e-6, 1e-9)
    difference = np.zeros_like(time)
    output = np.zeros_like(time)
    for number, (step, tau) in enumerate(zip(STEPS, time_constants)):
        start = 0.0 if number == 0 else 6e-6
        saturated = (time >= start) & (time < step)
        difference[saturated] = levels[number]
        output[saturated] = np.sign(levels[number]) * CLIP_V
        after = (time >= step) & (time < (6e-6 if number == 0 else 13e-6))
        difference[after] = small[number]
        final = GAIN * small[number]
        output[after] = final + (np.sign(levels[number]) * CLIP_V - final) * np.exp(-(time[after] - step) / tau)
    return time, output, difference


def expected_recovery(tau, level):
    final = GAIN * -0.5 * LSB * np.sign(level)
    return tau * np.log(abs(np.sign(level) * CLIP_V - final) / (0.25 * LSB * GAIN))


def test_recovery_of_a_known_decay():
    results = post.recoveries(*recovery_record(), LSB)
    assert [high for _, high in results] == [True, False]
    for settle, _ in results:
        assert settle == pytest.approx(expected_recovery(40e-9, 0.5), abs=2e-9)


@pytest.mark.parametrize("time_constants", [(20e-9, 50e-9), (50e-9, 20e-9)])
def test_longest_recovery_in_either_order(time_constants):
    results = post.recoveries(*recovery_record(time_constants), LSB)
    assert max(settle for settle, _ in results) == pytest.approx(expected_recovery(50e-9, 0.5), abs=2e-9)


def test_one_sign_of_saturation_fails():
    record = recovery_record(levels=(0.5, 0.5), small=(-0.5 * LSB, -0.5 * LSB))
    with pytest.raises(measure.MeasureError, match="each sign"):
        post.recoveries(*record, LSB)


def test_swapped_output_fails():
    time, output, difference = recovery_record()
    with pytest.raises(measure.MeasureError, match="output"):
        post.recoveries(time, -output, difference, LSB)


def test_unsaturated_trial_fails():
    time, output, difference = recovery_record()
    with pytest.raises(measure.MeasureError, match="not saturated|each sign"):
        post.recoveries(time, output, difference / 20, LSB)


def test_output_still_moving_fails():
    with pytest.raises(measure.MeasureError, match="settled"):
        post.recoveries(*recovery_record(time_constants=(40e-9, 1000e-9)), LSB)


# FILES
def write_record(folder, columns, name="delay.dat", every=10):
    rows = np.column_stack(columns)
    lines = []
    for row in rows[::every]:
        time = row[0]
        lines.append(" ".join(f"{time:.9e} {value:.9e}" for value in row[1:]))
    (folder / name).write_text("\n".join(lines) + "\n")


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    time, go, settled, current = record()
    _, _, _, ramp_current = record(charge=50e-15, static_low=0.0, static_high=1e-9)
    write_record(tmp_path, (time, go, settled, -current, -ramp_current))
    write_record(tmp_path, recovery_record(time_constants=(20e-9, 30e-9)), "recovery.dat", every=1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    post.main()
    printed = capsys.readouterr().out
    assert measure.figure_in_text(printed, "delay_ns", "out") == pytest.approx(100, abs=1.1)
    recovery = expected_recovery(30e-9, 0.5)
    assert measure.figure_in_text(printed, "recovery_ns", "out") == pytest.approx(recovery * 1e9, abs=2)
    assert measure.figure_in_text(printed, "recovery_ratio", "out") == pytest.approx(100e-9 / recovery, rel=0.03)
    assert measure.figure_in_text(printed, "charge_vref_fc", "out") == pytest.approx(50, rel=0.03)
    # 200 fC at 1.2 V and 50 fC at 1.0 V
    assert measure.figure_in_text(printed, "energy_fj", "out") == pytest.approx(290, rel=0.03)
    assert measure.figure_in_text(printed, "static_high_na", "out") == pytest.approx(6, rel=0.02)


def test_missing_reference_level_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    with pytest.raises(measure.MeasureError, match="SIGNOFF_VREF"):
        post.main()


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="missing"):
        post.main()


def test_missing_recovery_record_fails(tmp_path, monkeypatch):
    time, go, settled, current = record()
    write_record(tmp_path, (time, go, settled, -current, -current))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="recovery.dat"):
        post.main()


def test_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "delay.dat").write_text("1e-9 0.0 1e-9 nan-ish 1e-9\n")
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        post.main()
