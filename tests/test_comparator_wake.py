import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import comparator_wake_post as wake  # noqa: E402
from measure import MeasureError  # noqa: E402

SUPPLY = 1.2
LSB = 1.0 / 256
INPUT = 2 * LSB
GAIN = 30.0
FALL, RISE, END = 2e-6, 7e-6, 12e-6


# SYNTHETIC RECORDS
def wake_signal(time):
    return np.where((time >= FALL) & (time < RISE), 0.0, SUPPLY)


def record(tau=100e-9, gain=GAIN, end_output=None, pbias_bump=0.0):
    """Output at gain x input while awake, zero in sleep, and an exponential approach after wake."""
    time = np.arange(0, END, 1e-9)
    final = gain * INPUT
    output = np.where(time < FALL, final, 0.0)
    output = np.where(time >= RISE, final * (1 - np.exp(-(time - RISE) / tau)), output)
    if end_output is not None:
        output[-1] = end_output
    difference = np.full_like(time, INPUT)
    pbias = np.full_like(time, 0.8)
    pbias += pbias_bump * ((time > RISE + 100e-9) & (time < RISE + 150e-9))
    pbias -= 0.07 * ((time >= RISE) & (time < RISE + 2e-9))
    return time, wake_signal(time), output, difference, pbias


def write(path, time, *columns):
    rows = [" ".join(f"{t:.9e} {value:.9e}" for value in values) for t, *values in zip(time, *columns)]
    path.write_text("\n".join(rows) + "\n")


# WAKE-UP
def test_settling_time_of_a_known_exponential():
    figures = wake.wake_up(*record(tau=100e-9), LSB)
    # the band is a quarter LSB times the gain, an eighth of the final output for a 2 LSB input
    assert figures["wake_ns"] == pytest.approx(100 * math.log(8), abs=2)
    assert figures["wake_gain"] == pytest.approx(GAIN, rel=1e-6)
    slower = wake.wake_up(*record(tau=200e-9), LSB)
    assert slower["wake_ns"] == pytest.approx(200 * math.log(8), abs=2)


def test_pbias_kick_skips_the_edge_spike():
    figures = wake.wake_up(*record(pbias_bump=0.005), LSB)
    assert figures["pbias_kick_mv"] == pytest.approx(5.0, abs=0.01)
    assert wake.wake_up(*record(), LSB)["pbias_kick_mv"] == pytest.approx(0.0, abs=0.01)


def test_output_that_ends_off_its_level_before_sleep_fails():
    with pytest.raises(MeasureError):
        wake.wake_up(*record(end_output=0.8 * GAIN * INPUT), LSB)


def test_swapped_outputs_fail():
    with pytest.raises(MeasureError):
        wake.wake_up(*record(gain=-GAIN), LSB)


def test_wake_must_fall_once_then_rise():
    time = np.arange(0, END, 1e-9)
    with pytest.raises(MeasureError):
        wake.wake_edges(time, np.full_like(time, SUPPLY))
    with pytest.raises(MeasureError):
        wake.wake_edges(time, np.where(time < FALL, 0.0, SUPPLY))
    fall, rise = wake.wake_edges(time, wake_signal(time))
    assert fall == pytest.approx(FALL, abs=1e-9)
    assert rise == pytest.approx(RISE, abs=1e-9)


# SLEEP
def test_sleep_current_and_leak():
    time = np.arange(0, END, 1e-9)
    supply = np.where((time >= FALL) & (time < RISE), 300e-9, 1.7e-6)
    diode = np.full_like(time, 250e-9)
    figures = wake.sleep_current(time, supply, diode, RISE)
    assert figures["sleep_na"] == pytest.approx(300, rel=1e-3)
    assert figures["sleep_leak_na"] == pytest.approx(50, rel=1e-3)
    with pytest.raises(MeasureError):
        wake.sleep_current(time, diode, supply, RISE)
    with pytest.raises(MeasureError):
        wake.sleep_current(time, -supply, diode, RISE)


# MAIN
def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    time, wake_level, output, difference, pbias = record()
    write(tmp_path / "comparator_wake.dat", time, wake_level, output, difference, pbias)
    supply = np.where((time >= FALL) & (time < RISE), 300e-9, 1.7e-6)
    write(tmp_path / "comparator_sleep.dat", time, supply, np.full_like(time, 250e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    wake.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert set(printed) == {"wake_ns", "wake_gain", "pbias_kick_mv", "sleep_na", "sleep_leak_na"}
    assert float(printed["sleep_leak_na"]) == pytest.approx(50, rel=1e-3)


def test_main_fails_on_missing_garbled_and_unset(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    with pytest.raises(MeasureError):
        wake.main()
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    with pytest.raises(MeasureError):
        wake.main()
    (tmp_path / "comparator_wake.dat").write_text("0 1.2 0 0.2\n1e-9 nan? 0 0.2\n")
    (tmp_path / "comparator_sleep.dat").write_text("0 3e-7 0 2.5e-7\n")
    with pytest.raises(MeasureError):
        wake.main()
