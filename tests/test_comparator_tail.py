import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import comparator_tail_post as tail  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SUPPLIES = np.round(np.arange(1.08, 1.3201, 0.02), 2)


def log_text(tail_a, diode_a, supplies=SUPPLIES):
    lines = ["Note: no compatibility mode selected!"]
    for supply, current, diode in zip(supplies, tail_a, diode_a):
        lines.append(f"point {supply:g} {current:.6E} {diode:.6E}")
    lines.append("Total elapsed time (seconds) = 8.2")
    return "\n".join(lines) + "\n"


# FIGURE
def test_change_of_a_linear_tail():
    currents = np.linspace(1.40e-6, 1.43e-6, SUPPLIES.size)
    change, mean = tail.tail_change(tail.read_points(log_text(currents, np.full(SUPPLIES.size, 236e-9))))
    assert change == pytest.approx(100 * 0.03e-6 / np.mean(currents), rel=1e-4)
    assert mean == pytest.approx(1.415e-6, rel=1e-4)


def test_falling_and_rising_tails_read_alike():
    currents = np.linspace(1.40e-6, 1.43e-6, SUPPLIES.size)
    reference = np.full(SUPPLIES.size, 236e-9)
    rising = tail.tail_change(tail.read_points(log_text(currents, reference)))[0]
    falling = tail.tail_change(tail.read_points(log_text(currents[::-1], reference)))[0]
    assert rising == pytest.approx(falling)


def test_a_bump_in_the_middle_is_the_worst():
    currents = np.full(SUPPLIES.size, 1.40e-6)
    currents[5] = 1.47e-6
    change = tail.tail_change(tail.read_points(log_text(currents, np.full(SUPPLIES.size, 236e-9))))[0]
    assert change == pytest.approx(100 * 0.07e-6 / np.mean(currents), rel=1e-4)


def test_the_diode_current_does_not_enter():
    currents = np.full(SUPPLIES.size, 1.40e-6)
    diode = np.linspace(200e-9, 280e-9, SUPPLIES.size)
    change, mean = tail.tail_change(tail.read_points(log_text(currents, diode)))
    assert change == pytest.approx(0, abs=1e-3)
    assert mean == pytest.approx(1.40e-6, rel=1e-4)


def test_recorded_run():
    change, mean = tail.tail_change(tail.read_points((CASES / "comparator_tail_tt.log").read_text()))
    assert change == pytest.approx(1.133, abs=0.01)
    assert mean == pytest.approx(1.4125e-6, rel=1e-3)


# BAD INPUT
def test_dead_tail_and_dead_diode_fail():
    reference = np.full(SUPPLIES.size, 236e-9)
    with pytest.raises(MeasureError):
        tail.tail_change(tail.read_points(log_text(np.full(SUPPLIES.size, 5e-9), reference)))
    with pytest.raises(MeasureError):
        tail.tail_change(tail.read_points(log_text(np.full(SUPPLIES.size, 1.4e-6), np.zeros(SUPPLIES.size))))


def test_short_sweep_fails():
    supplies = SUPPLIES[:-2]
    text = log_text(np.full(supplies.size, 1.4e-6), np.full(supplies.size, 236e-9), supplies)
    with pytest.raises(MeasureError):
        tail.tail_change(tail.read_points(text))


def test_missing_and_garbled_points_fail(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        tail.read_points("Total elapsed time (seconds) = 8.2\n")
    with pytest.raises(MeasureError):
        tail.read_points("point 1.08 1.4E-06 nan?\n" * 13)
    with pytest.raises(MeasureError):
        tail.read_points("point 1.08 1.4E-06\n" * 13)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        tail.main()
