"""Rise and fall delays, switching charge and static current of the settling delay."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

STATIC_WINDOW_S = 200e-9    # read at the end of a long rest in each state
GUARD_S = 1e-9              # before each go edge, clear of its switching
MINIMUM_SWING_V = 0.5
CODES = 256
TOLERANCE_LSB = 0.25
SATURATED_LSB = 32          # input difference of a saturated trial, at least
SMALL_LSB = 2               # input difference of the trial that follows, at most
FINAL_GUARD_S = 10e-9       # before the input leaves the small trial
SETTLED_SPAN_S = 1e-6       # the output must hold its band this long before the final value


# EDGES
def crossings(time, signal, level, rising):
    """Times at which the signal crosses the level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    shifted = np.asarray(signal, dtype=float) - level
    if rising:
        index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    else:
        index = np.nonzero((shifted[:-1] > 0) & (shifted[1:] <= 0))[0]
    fraction = shifted[index] / (shifted[index] - shifted[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def go_edges(time, go):
    """Rising and falling edges of go, which must alternate and start with a rise."""
    if np.max(go) - np.min(go) < MINIMUM_SWING_V:
        raise measure.MeasureError("go does not swing")
    level = 0.5 * np.max(go)
    rises = crossings(time, go, level, rising=True)
    falls = crossings(time, go, level, rising=False)
    if rises.size < 3:
        raise measure.MeasureError(f"go rises {rises.size} times, the bench gives three cycles")
    if falls.size != rises.size or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise measure.MeasureError("go edges do not alternate rise then fall")
    return rises, falls, level


# DELAYS
def delays(time, go, settled):
    """Delay from each go edge to the matching settled edge, rises and falls."""
    rises, falls, level = go_edges(time, go)
    settled_rises = crossings(time, settled, level, rising=True)
    settled_falls = crossings(time, settled, level, rising=False)
    rise_delays = []
    fall_delays = []
    for rise, fall in zip(rises, falls):
        if measure.value_at(time, settled, rise) > level:
            raise measure.MeasureError(f"settled is high when go rises at {rise:.4g} s")
        inside = settled_rises[(settled_rises > rise) & (settled_rises < fall)]
        if inside.size == 0:
            raise measure.MeasureError(f"settled does not rise while go is high from {rise:.4g} s")
        rise_delays.append(inside[0] - rise)
        after = settled_falls[settled_falls > fall]
        if after.size == 0:
            raise measure.MeasureError(f"settled does not fall after go falls at {fall:.4g} s")
        fall_delays.append(after[0] - fall)
    return np.array(rise_delays), np.array(fall_delays)


# SUPPLY
def mean_current(time, current, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise measure.MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]))


def supply_figures(time, go, current):
    """Static current high and low, and the switching charge of the second cycle.

    The second cycle runs from just before its go rise to just before the next one. Its charge
    less what the static currents give over its high and low parts is the switching charge.
    """
    rises, falls, _ = go_edges(time, go)
    static_high = mean_current(time, current, falls[-1] - GUARD_S - STATIC_WINDOW_S, falls[-1] - GUARD_S)
    static_low = mean_current(time, current, rises[2] - GUARD_S - STATIC_WINDOW_S, rises[2] - GUARD_S)
    start, stop = rises[1] - GUARD_S, rises[2] - GUARD_S
    window = (time >= start) & (time <= stop)
    total = float(np.trapezoid(current[window], time[window]))
    static = static_high * (falls[1] - start) + static_low * (stop - falls[1])
    return total - static, static_low, static_high


# RECOVERY
def recoveries(time, output, difference, lsb):
    """Recovery of the preamplifier from each saturated trial, with the sign of that trial.

    A step starts where the input difference falls through half of a saturated level and ends
    where it next rises through that level, or at the end of the record. The output's final value
    is read just before the end, and the gain there sets the band, a quarter LSB at the input.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    difference = np.asarray(difference, dtype=float)
    saturated = SATURATED_LSB * lsb
    leaves = crossings(time, np.abs(difference), saturated / 2, rising=False)
    enters = crossings(time, np.abs(difference), saturated / 2, rising=True)
    results = []
    for start in leaves:
        later = enters[enters > start]
        end = (later[0] if later.size else time[-1]) - FINAL_GUARD_S
        if end - start < 2 * SETTLED_SPAN_S:
            raise measure.MeasureError(f"the small trial from {start:.4g} s is too short to settle")
        before = measure.value_at(time, difference, max(time[0], start - 2 * FINAL_GUARD_S))
        if abs(before) < saturated:
            raise measure.MeasureError(f"the trial before {start:.4g} s is not saturated ({before:.4g} V)")
        applied = measure.value_at(time, difference, end)
        if abs(applied) > SMALL_LSB * lsb or abs(applied) < 0.1 * lsb:
            raise measure.MeasureError(f"input difference {applied:.4g} V after the step at {start:.4g} s")
        if np.sign(applied) == np.sign(before):
            raise measure.MeasureError(f"the step at {start:.4g} s keeps the sign of the saturated trial")
        final = measure.value_at(time, output, end)
        gain = final / applied
        if gain <= 1:
            raise measure.MeasureError(f"output {final:.4g} V for {applied:.4g} V at the input")
        window = time <= end
        settle = measure.settle_time(time[window], output[window], start, TOLERANCE_LSB * lsb * gain, final)
        if settle > end - start - SETTLED_SPAN_S:
            raise measure.MeasureError(f"the output has not settled {SETTLED_SPAN_S:.3g} s before {end:.4g} s")
        results.append((settle, bool(before > 0)))
    if not any(high for _, high in results) or not any(not high for _, high in results):
        raise measure.MeasureError("the record lacks a saturated trial of each sign")
    return results


def main():
    vref = os.environ.get("SIGNOFF_VREF")
    if vref is None:
        raise measure.MeasureError("SIGNOFF_VREF is not set")
    data = measure.read_wrdata(measure.run_folder() / "delay.dat", columns=4)
    time, go, settled, vdd_current, vref_current = data.T

    rise_delays, fall_delays = delays(time, go, settled)
    recovery_data = measure.read_wrdata(measure.run_folder() / "recovery.dat", columns=2)
    recovery = max(settle for settle, _ in recoveries(*recovery_data.T, float(vref) / CODES))
    # ngspice gives a source's current into its positive node
    charge, static_low, static_high = supply_figures(time, go, -vdd_current)
    ramp_charge, ramp_low, ramp_high = supply_figures(time, go, -vref_current)
    supply = float(np.max(go))

    measure.print_figure("delay_ns", rise_delays.min() * 1e9)
    measure.print_figure("delay_longest_ns", rise_delays.max() * 1e9)
    measure.print_figure("fall_delay_ns", fall_delays.max() * 1e9)
    measure.print_figure("recovery_ns", recovery * 1e9)
    measure.print_figure("recovery_ratio", rise_delays.min() / recovery)
    measure.print_figure("charge_fc", charge * 1e15)
    measure.print_figure("charge_vref_fc", ramp_charge * 1e15)
    measure.print_figure("energy_fj", (charge * supply + ramp_charge * float(vref)) * 1e15)
    measure.print_figure("static_low_na", (static_low + ramp_low) * 1e9)
    measure.print_figure("static_high_na", (static_high + ramp_high) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"settle_delay: {error}")
