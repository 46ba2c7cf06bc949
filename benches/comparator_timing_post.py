"""Decision time, wrong decisions, kickback and latch memory from the comparator timing run."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, print_figure, read_wrdata, run_folder, value_at  # noqa: E402

SMALL_INPUT_V = 1.5e-3          # trials that count for the decision time
MEMORY_INPUT_V = 1e-3           # trials that follow a large one
LARGE_INPUT_V = 0.1
LOOK_BEFORE_S = 2e-9
DECIDED_AFTER_S = 400e-9
KICK_WINDOW_S = 50e-9


# EDGES
def crossings(time, signal, level, rising):
    """Times at which the signal crosses the level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


# TRIALS
def trials(time, clk, dp, dn, vtop, vcmh):
    """One record per rising clk edge: input, expected and decided sides, decision delay."""
    half = (np.max(clk) + np.min(clk)) / 2
    if np.max(clk) - np.min(clk) < 0.5:
        raise MeasureError("clk does not swing")
    edges = crossings(time, clk, half, rising=True)
    if edges.size < 2:
        raise MeasureError("fewer than two clk edges")
    records = []
    for number, edge in enumerate(edges):
        decided = edge + DECIDED_AFTER_S
        if decided > time[-1]:
            break
        before = edge - LOOK_BEFORE_S
        difference = value_at(time, vcmh, before) - value_at(time, vtop, before)
        expect_dp = difference > 0
        dp_high = value_at(time, dp, decided) > half
        dn_high = value_at(time, dn, decided) > half
        wrong = dp_high == dn_high or dp_high != expect_dp
        delay = None
        winner = dp if expect_dp else dn
        if not wrong and number > 0 and value_at(time, winner, before) < half:
            window = (time >= edge) & (time <= decided)
            rises = crossings(time[window], np.asarray(winner)[window], half, rising=True)
            if rises.size:
                delay = rises[0] - edge
        records.append({"edge": edge, "difference": difference, "wrong": wrong, "delay": delay})
    return records


def decision_time(records):
    """Worst delay of the small trials; both polarities must have been timed."""
    small = [record for record in records
             if abs(record["difference"]) <= SMALL_INPUT_V and record["delay"] is not None]
    if not any(record["difference"] > 0 for record in small):
        raise MeasureError("no timed small trial with vcmh above vtop")
    if not any(record["difference"] < 0 for record in small):
        raise MeasureError("no timed small trial with vtop above vcmh")
    return max(record["delay"] for record in small)


def memory_errors(records):
    """Wrong small trials that follow a large opposite trial."""
    checked = 0
    errors = 0
    for previous, record in zip(records, records[1:]):
        if abs(previous["difference"]) > LARGE_INPUT_V and abs(record["difference"]) < MEMORY_INPUT_V:
            if np.sign(previous["difference"]) == np.sign(record["difference"]):
                raise MeasureError("memory trial follows a large input of the same sign")
            checked += 1
            errors += int(record["wrong"])
    if checked < 2:
        raise MeasureError(f"only {checked} memory trials in the record")
    return errors


# KICKBACK
def kickback(time, clk, node, difference=None, within=None):
    """Largest excursion of a node within a window after each rising clk edge, from its value before.

    Falling edges are left out because the input steps there, as the DAC code does. With difference
    and within, only edges where |difference| before the edge is at most within count.
    """
    half = (np.max(clk) + np.min(clk)) / 2
    edges = crossings(time, clk, half, True)
    worst = None
    for edge in edges:
        if edge - LOOK_BEFORE_S < time[0] or edge + KICK_WINDOW_S > time[-1]:
            continue
        if within is not None and abs(value_at(time, difference, edge - LOOK_BEFORE_S)) > within:
            continue
        before = value_at(time, node, edge - LOOK_BEFORE_S)
        window = (time >= edge) & (time <= edge + KICK_WINDOW_S)
        excursion = float(np.max(np.abs(np.asarray(node)[window] - before)))
        worst = excursion if worst is None else max(worst, excursion)
    if worst is None:
        raise MeasureError("no clk edge to measure kickback at")
    return worst


def main():
    data = read_wrdata(run_folder() / "comparator_timing.dat", columns=5)
    time, clk, dp, dn, vtop, vcmh = data.T
    records = trials(time, clk, dp, dn, vtop, vcmh)
    print_figure("decision_ns", decision_time(records) * 1e9)
    print_figure("wrong_decisions", sum(int(record["wrong"]) for record in records))
    print_figure("memory_errors", memory_errors(records))
    difference = vcmh - vtop
    print_figure("kickback_mv", max(kickback(time, clk, vtop), kickback(time, clk, vcmh)) * 1e3)
    print_figure("kickback_small_vtop_mv", kickback(time, clk, vtop, difference, SMALL_INPUT_V) * 1e3)
    print_figure("kickback_small_vcmh_mv", kickback(time, clk, vcmh, difference, SMALL_INPUT_V) * 1e3)

if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"comparator_timing_post: {error}")
