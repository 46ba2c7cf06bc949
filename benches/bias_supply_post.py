"""Bias current change over the supply sweep, checked against transients at its ends."""

import sys

import numpy as np

import measure

SUPPLY_LOW = 1.08
SUPPLY_HIGH = 1.32
AGREEMENT = 0.01  # largest relative gap between the sweep and a transient
MINIMUM_CURRENT = 10e-9


def settled_current(transient):
    """Mean current over the last tenth of a transient record."""
    time, current = transient[:, 0], transient[:, 1]
    last = time >= time[0] + 0.9 * (time[-1] - time[0])
    return float(np.mean(current[last]))


def current_change(sweep, low, high):
    supply, current = sweep[:, 0], sweep[:, 1]
    if supply.size < 3:
        raise measure.MeasureError("the sweep has fewer than three points")
    if abs(supply.min() - SUPPLY_LOW) > 1e-3 or abs(supply.max() - SUPPLY_HIGH) > 1e-3:
        raise measure.MeasureError(f"sweep covers {supply.min()} to {supply.max()} V, not {SUPPLY_LOW} to {SUPPLY_HIGH} V")
    if np.any(current < MINIMUM_CURRENT):
        raise measure.MeasureError("the generator is off at some point of the sweep")
    for end, transient in ((SUPPLY_LOW, low), (SUPPLY_HIGH, high)):
        swept = float(np.interp(end, supply[np.argsort(supply)], current[np.argsort(supply)]))
        settled = settled_current(transient)
        if abs(settled - swept) > AGREEMENT * abs(swept):
            raise measure.MeasureError(
                f"at {end} V the sweep gives {swept:.4g} A and the transient {settled:.4g} A")
    return measure.percent_change(current), float(np.mean(current))


def main():
    folder = measure.run_folder()
    sweep = measure.read_wrdata(folder / "sweep.dat", columns=1)
    low = measure.read_wrdata(folder / "low.dat", columns=1)
    high = measure.read_wrdata(folder / "high.dat", columns=1)
    change, mean = current_change(sweep, low, high)
    measure.print_figure("current_change_pct", change)
    measure.print_figure("ibias_na", mean * 1e9)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"bias_supply: {error}")
