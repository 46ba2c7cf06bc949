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
SETTLED_SHARE = 0.1             # of the clk swing, for dp and dn before done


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


# COMPLETION
def completion(time, clk, dp, dn, done):
    """Per rising clk edge: done's rise after the edge, its lead over dp and dn settling, and its fall
    after the next falling edge.

    dp and dn count as settled once both stay within a tenth of the swing of their state at the end
    of the evaluation. A margin below zero means done rose while the SR latch still moved.
    """
    time = np.asarray(time, dtype=float)
    clk, dp, dn, done = (np.asarray(signal, dtype=float) for signal in (clk, dp, dn, done))
    low, high = np.min(clk), np.max(clk)
    if high - low < 0.5:
        raise MeasureError("clk does not swing")
    half = (high + low) / 2
    band = SETTLED_SHARE * (high - low)
    rises = crossings(time, clk, half, rising=True)
    falls = crossings(time, clk, half, rising=False)
    records = []
    for edge in rises:
        after = falls[falls > edge]
        if after.size == 0 or edge + LOOK_BEFORE_S > time[-1]:
            break
        fall = after[0]
        following = rises[rises > fall]
        end = following[0] if following.size else time[-1]
        if value_at(time, done, edge - LOOK_BEFORE_S) > half:
            raise MeasureError(f"done high before the clk edge at {edge:.4g} s")
        evaluation = (time >= edge) & (time <= fall)
        done_rises = crossings(time[evaluation], done[evaluation], half, rising=True)
        reset = (time >= fall) & (time <= end)
        done_falls = crossings(time[reset], done[reset], half, rising=False)
        record = {"edge": edge, "rise": None, "margin": None, "fall": None}
        if done_rises.size:
            record["rise"] = done_rises[0] - edge
            final_dp = value_at(time, dp, fall - LOOK_BEFORE_S)
            final_dn = value_at(time, dn, fall - LOOK_BEFORE_S)
            moving = evaluation & ((np.abs(dp - final_dp) > band) | (np.abs(dn - final_dn) > band))
            settled = time[np.nonzero(moving)[0][-1] + 1] if moving.any() else edge
            record["margin"] = done_rises[0] - settled
        if done_falls.size:
            record["fall"] = done_falls[0] - fall
        records.append(record)
    if not records:
        raise MeasureError("no complete clk period in the record")
    return records


def done_lags(time, clk, dp, dn, done):
    """Lag of done's rise behind the later of dp's and dn's crossings, for each decision that turned
    the SR latch, with the side that dp took.

    Both outputs must cross half the clk swing while clk is high. A decision that leaves the latch
    as it was moves neither and gives no lag. An output that turns after done gives a negative lag.
    """
    time = np.asarray(time, dtype=float)
    clk, dp, dn, done = (np.asarray(signal, dtype=float) for signal in (clk, dp, dn, done))
    low, high = np.min(clk), np.max(clk)
    if high - low < 0.5:
        raise MeasureError("clk does not swing")
    half = (high + low) / 2
    rises = crossings(time, clk, half, rising=True)
    falls = crossings(time, clk, half, rising=False)
    lags = []
    for edge in rises:
        after = falls[falls > edge]
        if after.size == 0:
            break
        evaluation = (time >= edge) & (time <= after[0])
        window = time[evaluation]
        done_rises = crossings(window, done[evaluation], half, rising=True)
        if done_rises.size == 0:
            continue
        turned = []
        for signal in (dp, dn):
            moved = np.concatenate([crossings(window, signal[evaluation], half, rising=True),
                                    crossings(window, signal[evaluation], half, rising=False)])
            turned.append(moved.max() if moved.size else None)
        if turned[0] is None and turned[1] is None:
            continue
        if turned[0] is None or turned[1] is None:
            raise MeasureError(f"only one of dp and dn turned after the clk edge at {edge:.4g} s")
        dp_high = value_at(time, dp, done_rises[0]) > half
        lags.append((done_rises[0] - max(turned), dp_high))
    return lags


def done_lead(lags):
    """Least lag of done behind dp and dn, over decisions of both signs."""
    if not any(dp_high for _, dp_high in lags):
        raise MeasureError("no decision turned dp high before done")
    if not any(not dp_high for _, dp_high in lags):
        raise MeasureError("no decision turned dp low before done")
    return min(lag for lag, _ in lags)


def completion_figures(records):
    """Worst rise and fall delays, the smallest lead over dp and dn, and the edges that lacked done."""
    rises = [record["rise"] for record in records if record["rise"] is not None]
    falls = [record["fall"] for record in records if record["fall"] is not None]
    margins = [record["margin"] for record in records if record["margin"] is not None]
    if not rises or not falls:
        raise MeasureError("done never rose or never fell")
    missing = sum(int(record["rise"] is None or record["fall"] is None) for record in records)
    return {"done_rise_ns": max(rises) * 1e9, "done_margin_ns": min(margins) * 1e9,
            "done_fall_ns": max(falls) * 1e9, "done_missing": missing}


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

    done_data = read_wrdata(run_folder() / "comparator_done.dat", columns=4)
    for name, value in completion_figures(completion(*done_data.T)).items():
        print_figure(name, value)
    print_figure("done_lead_ns", done_lead(done_lags(*done_data.T)) * 1e9)

if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"comparator_timing_post: {error}")
