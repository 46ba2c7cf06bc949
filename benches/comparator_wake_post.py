"""Preamplifier wake-up time, pbias kick and sleep current from the comparator wake run."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, print_figure, read_wrdata, run_folder, value_at  # noqa: E402
import measure  # noqa: E402

CODES = 256
TOLERANCE_LSB = 0.25
BEFORE_EDGE_S = 10e-9
SLEEP_WINDOW_S = 2e-6           # averaged before wake rises
KICK_FROM_S = 20e-9            # the cancellers lead the tail by about a nanosecond
KICK_TO_S = 1e-6


def reference_volts():
    text = os.environ.get("SIGNOFF_VREF")
    if text is None:
        raise MeasureError("SIGNOFF_VREF is not set")
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_VREF is not a number: {text!r}") from error
    if not value > 0:
        raise MeasureError(f"SIGNOFF_VREF is {value} V")
    return value


# EDGES
def wake_edges(time, wake):
    """The one falling and the following rising edge of wake, at half its swing."""
    time = np.asarray(time, dtype=float)
    low, high = np.min(wake), np.max(wake)
    if high - low < 0.5:
        raise MeasureError("wake does not swing")
    half = (low + high) / 2
    level = np.asarray(wake) - half
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    rises = np.nonzero((level[:-1] < 0) & (level[1:] >= 0))[0]
    if falls.size != 1 or rises.size != 1 or rises[0] < falls[0]:
        raise MeasureError(f"expected one wake fall and then one rise, found {falls.size} and {rises.size}")
    edges = []
    for index in (falls[0], rises[0]):
        fraction = level[index] / (level[index] - level[index + 1])
        edges.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return tuple(edges)


# WAKE-UP
def wake_up(time, wake, output, difference, pbias, lsb):
    """Settling time of the output difference after wake rises, the gain and the pbias kick.

    The band is a quarter LSB at the input times the gain read at the end of the record, which
    must agree with the output before sleep, or the run ended before the output settled.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    fall, rise = wake_edges(time, wake)
    final = output[-1]
    applied = np.asarray(difference, dtype=float)[-1]
    if abs(applied) < 0.1 * lsb:
        raise MeasureError("no input difference at the end of the record")
    gain = final / applied
    if gain <= 0:
        raise MeasureError(f"output difference {final:.4g} V against {applied:.4g} V at the input")
    tolerance = TOLERANCE_LSB * lsb * gain
    before = value_at(time, output, fall - BEFORE_EDGE_S)
    if abs(before - final) > tolerance:
        raise MeasureError(f"output {final:.5g} V at the end against {before:.5g} V before sleep")
    settle = measure.settle_time(time, output, rise, tolerance, final=final)
    window = (time >= rise + KICK_FROM_S) & (time <= rise + KICK_TO_S)
    pbias = np.asarray(pbias, dtype=float)
    kick = float(np.max(np.abs(pbias[window] - pbias[-1])))
    return {"wake_ns": settle * 1e9, "wake_gain": gain, "pbias_kick_mv": kick * 1e3}


# SLEEP
def sleep_current(time, supply, diode, rise):
    """Average supply current over the sleep window and its part outside the mirror diode."""
    time = np.asarray(time, dtype=float)
    start, end = rise - SLEEP_WINDOW_S, rise - BEFORE_EDGE_S
    if start < time[0]:
        raise MeasureError("the record starts inside the sleep window")
    window = (time >= start) & (time <= end)
    if window.sum() < 2:
        raise MeasureError("no samples in the sleep window")
    span = time[window][-1] - time[window][0]
    total = np.trapezoid(np.asarray(supply)[window], time[window]) / span
    branch = np.trapezoid(np.asarray(diode)[window], time[window]) / span
    if total <= 0 or branch <= 0:
        raise MeasureError(f"sleep currents of the wrong sign: supply {total:.4g} A, diode {branch:.4g} A")
    if branch > total:
        raise MeasureError(f"diode current {branch:.4g} A above the supply's {total:.4g} A")
    return {"sleep_na": total * 1e9, "sleep_leak_na": (total - branch) * 1e9}


def main():
    folder = run_folder()
    lsb = reference_volts() / CODES
    time, wake, output, difference, pbias = read_wrdata(folder / "comparator_wake.dat", columns=4).T
    sleep = read_wrdata(folder / "comparator_sleep.dat", columns=2)
    figures = wake_up(time, wake, output, difference, pbias, lsb)
    _, rise = wake_edges(time, wake)
    figures.update(sleep_current(sleep[:, 0], sleep[:, 1], sleep[:, 2], rise))
    for name, value in figures.items():
        print_figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"comparator_wake_post: {error}")
