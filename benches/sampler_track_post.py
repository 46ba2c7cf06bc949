"""Tracking delay of every bottom-plate line against the ideal input source, step by step."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

LINES = 9
STEP_TIME = 1.2e-6
STEPS = 40
GUARD = 5e-9
BASELINE = 50e-9
LEAST_STEP = 5e-3


def step_delay(time, source, line, start, stop):
    """Elmore delay of one line for the step at start: lag area over the source's step.

    The area holds the whole charge that the line takes through its gate, so it does not
    depend on how fast the Vcm loop returns the top plate, as long as it has by stop.
    """
    before = (time >= start - BASELINE) & (time < start)
    window = (time >= start) & (time <= stop)
    if before.sum() < 2 or window.sum() < 10:
        raise measure.MeasureError(f"too few samples around the step at {start}")
    lag = source - line
    offset = np.mean(lag[before])
    step = np.mean(source[(time > stop - BASELINE) & (time <= stop)]) - np.mean(source[before])
    if abs(step) < LEAST_STEP:
        raise measure.MeasureError(f"the source steps only {step * 1e3:.2f} mV at {start}")
    area = np.trapezoid(lag[window] - offset, time[window])
    delay = area / step
    if delay <= 0:
        raise measure.MeasureError(f"a line leads its source at {start}; the step or the sign is wrong")
    return delay


def delays(data, steps=STEPS, step_time=STEP_TIME):
    """Delay of every line (columns) at every step (rows), in seconds."""
    time, source = data[:, 0], data[:, 1]
    table = np.zeros((steps, LINES))
    for step in range(steps):
        start = (step + 1) * step_time - GUARD
        stop = start + step_time - 2 * GUARD
        for index in range(LINES):
            table[step, index] = step_delay(time, source, data[:, 2 + index], start, stop)
    return table


def main():
    data = measure.read_wrdata(measure.run_folder() / "track.dat", columns=1 + LINES)
    table = delays(data)
    spreads = table.max(axis=0) - table.min(axis=0)
    for index in range(LINES):
        measure.print_figure(f"bp{index}_delay_spread_ns", spreads[index] * 1e9)
    measure.print_figure("tracking_delay_spread_ns", spreads.max() * 1e9)
    measure.print_figure("tracking_delay_max_ns", table.max() * 1e9)


if __name__ == "__main__":
    main()
