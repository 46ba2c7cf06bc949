"""Start-up time of the bias current after en rises, and its return after a kick on Z."""

import sys

import numpy as np

import measure

TOLERANCE = 0.05
MINIMUM_CURRENT = 10e-9
KICK_TIME = 10e-6  # the deck's kick on Z starts here
STEADY_WINDOW = 0.5e-6


def rising_edge(time, enable):
    """Time where en first crosses half of its final level going up."""
    level = 0.5 * enable[-1]
    if enable[-1] <= 0.5 or enable[0] >= level:
        raise measure.MeasureError("en does not rise in the record")
    above = np.nonzero(enable >= level)[0][0]
    fraction = (level - enable[above - 1]) / (enable[above] - enable[above - 1])
    return float(time[above - 1] + fraction * (time[above] - time[above - 1]))


def steady_value(time, current, end):
    window = (time >= end - STEADY_WINDOW) & (time < end)
    if window.sum() < 2:
        raise measure.MeasureError(f"no samples in the steady window before {end} s")
    return float(np.mean(current[window]))


def settle_after(time, current, start, end):
    """Settling time from start to within TOLERANCE of the value held just before end."""
    final = steady_value(time, current, end)
    if final < MINIMUM_CURRENT:
        raise measure.MeasureError(f"the bias current settles at {final:.3g} A: the generator did not start")
    inside = time < end
    return measure.settle_time(time[inside], current[inside], start, TOLERANCE * final, final), final


def startup_figures(data, kick_time=KICK_TIME):
    time, current, enable = data[:, 0], data[:, 1], data[:, 2]
    if time[-1] <= kick_time + STEADY_WINDOW:
        raise measure.MeasureError("the record ends before the kick has settled")
    edge = rising_edge(time, enable)
    settle, before = settle_after(time, current, edge, kick_time)
    recovery, after = settle_after(time, current, kick_time, time[-1] + 1e-15)
    if abs(after - before) > 0.01 * before:
        raise measure.MeasureError(f"the current moved from {before:.4g} to {after:.4g} A after the kick")
    return settle, recovery


def main():
    data = measure.read_wrdata(measure.run_folder() / "startup.dat", columns=2)
    settle, recovery = startup_figures(data)
    measure.print_figure("settle_ns", settle * 1e9)
    measure.print_figure("kick_recovery_ns", recovery * 1e9)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"bias_startup: {error}")
