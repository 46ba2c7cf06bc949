"""Preamplifier tail current over the supply steps, summed over the tail units."""

import sys

import numpy as np

import measure

SUPPLY_LOW = 1.08
SUPPLY_HIGH = 1.32
MINIMUM_POINTS = 3
MINIMUM_TAIL = 0.2e-6
MINIMUM_DIODE = 20e-9


def read_points(text):
    """Rows of supply, tail current and the mirror diode's current from the deck's point lines."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError as error:
            raise measure.MeasureError(f"unparsed point line {line!r}") from error
        if len(rows[-1]) != 3:
            raise measure.MeasureError(f"point line {line!r} has {len(rows[-1])} values, not 3")
    if len(rows) < MINIMUM_POINTS:
        raise measure.MeasureError(f"{len(rows)} supply points in the log")
    return np.array(rows)


def tail_change(points):
    supply, tail, diode = points[:, 0], points[:, 1], points[:, 2]
    if abs(supply.min() - SUPPLY_LOW) > 1e-3 or abs(supply.max() - SUPPLY_HIGH) > 1e-3:
        raise measure.MeasureError(f"steps cover {supply.min()} to {supply.max()} V, not {SUPPLY_LOW} to {SUPPLY_HIGH} V")
    if np.any(diode < MINIMUM_DIODE):
        raise measure.MeasureError("the tail mirror's diode carries no current at some point")
    if np.any(tail < MINIMUM_TAIL):
        raise measure.MeasureError(f"the tail carries {tail.min():.3g} A at some point: the preamplifier is off")
    return measure.percent_change(tail), float(np.mean(tail))


def main():
    log = measure.run_folder() / "run.log"
    if not log.exists():
        raise measure.MeasureError(f"missing {log}")
    change, mean = tail_change(read_points(log.read_text()))
    measure.print_figure("tail_change_pct", change)
    measure.print_figure("tail_ua", mean * 1e6)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"comparator_tail: {error}")
