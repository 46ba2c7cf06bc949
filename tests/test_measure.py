import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_read_wrdata_keeps_one_x_column(tmp_path):
    path = tmp_path / "a.dat"
    write(path, [[0, 1, 0, 5], [1, 2, 1, 6]])
    data = measure.read_wrdata(path, columns=2)
    assert data.tolist() == [[0, 1, 5], [1, 2, 6]]


def test_read_wrdata_rejects_garbled_and_missing(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text("0 1\n1 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.dat")
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_rejects_wrong_vector_count(tmp_path):
    path = tmp_path / "a.dat"
    write(path, [[0, 1], [1, 2]])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, columns=2)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 100001)
    tau = 100e-9
    signal = 1 - np.exp(-np.clip(time - 1e-6, 0, None) / tau)
    settle = measure.settle_time(time, signal, 1e-6, 0.05, final=1.0)
    assert settle == pytest.approx(tau * np.log(20), rel=0.01)
    # a falling edge settles in the same time
    settle_fall = measure.settle_time(time, 1 - signal, 1e-6, 0.05, final=0.0)
    assert settle_fall == pytest.approx(settle, rel=0.01)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 0.0, 0.01, final=2.0)


def test_percent_change_takes_the_spread_in_either_order():
    assert measure.percent_change([1.0, 1.03]) == pytest.approx(100 * 0.03 / 1.015)
    assert measure.percent_change([1.03, 1.0, 1.01]) == pytest.approx(100 * 0.03 / (3.04 / 3))
    with pytest.raises(measure.MeasureError):
        measure.percent_change([1.0])


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 9001)
    s = 2j * np.pi * frequency
    dc_gain, pole1, pole2 = 1000.0, 2 * np.pi * 1e3, 2 * np.pi * 1e6
    loop = dc_gain / ((1 + s / pole1) * (1 + s / pole2))
    crossing = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 1e3) + np.arctan(crossing / 1e6))
    margin = measure.phase_margin(frequency, loop.real, loop.imag)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 45 < margin < 60
    # the sign of the loop does not change its margin
    assert measure.phase_margin(frequency, -loop.real, -loop.imag) == pytest.approx(margin, abs=0.5)


def test_phase_margin_fails_when_the_sweep_starts_too_high():
    frequency = np.logspace(4, 9, 501)
    s = 2j * np.pi * frequency
    loop = 1000.0 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, loop.real, loop.imag)


def test_phase_margin_fails_without_a_crossing():
    frequency = np.logspace(0, 3, 10)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(10, 10.0), np.zeros(10))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(10, 0.5), np.zeros(10))


def test_print_figure_refuses_nan(capsys):
    measure.print_figure("x_ns", 12.5)
    assert capsys.readouterr().out == "x_ns = 12.5\n"
    with pytest.raises(measure.MeasureError):
        measure.print_figure("x_ns", float("nan"))


def test_figure_in_text_takes_exactly_one_value():
    text = "noise\ntester: code = 32845\nanalog_uw = 4.25\n"
    assert measure.figure_in_text(text, "analog_uw", "log") == pytest.approx(4.25)
    assert measure.figure_in_text(text, "code", "log", prefix="tester: ") == 32845
    with pytest.raises(measure.MeasureError):
        measure.figure_in_text(text, "code", "log")
    with pytest.raises(measure.MeasureError):
        measure.figure_in_text(text + "analog_uw = 1\n", "analog_uw", "log")
    with pytest.raises(measure.MeasureError):
        measure.figure_in_text("analog_uw = 1.2.3\n", "analog_uw", "log")
