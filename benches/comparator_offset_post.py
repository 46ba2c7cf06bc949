"""Input offset and hysteresis of the comparator from an up and down ramp of vtop."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from comparator_timing_post import crossings  # noqa: E402
from measure import MeasureError, print_figure, read_wrdata, run_folder, value_at  # noqa: E402

LOOK_BEFORE_S = 2e-9
DECIDED_AFTER_S = 400e-9


def decisions(time, clk, dp, dn, vtop, vcmh):
    """Input (vtop - vcmh) before each rising clk edge and whether vtop was judged the higher."""
    half = (np.max(clk) + np.min(clk)) / 2
    if np.max(clk) - np.min(clk) < 0.5:
        raise MeasureError("clk does not swing")
    inputs, tops = [], []
    for edge in crossings(time, clk, half, rising=True):
        if edge + DECIDED_AFTER_S > time[-1]:
            break
        dp_high = value_at(time, dp, edge + DECIDED_AFTER_S) > half
        dn_high = value_at(time, dn, edge + DECIDED_AFTER_S) > half
        if dp_high == dn_high:
            raise MeasureError(f"dp and dn agree after the edge at {edge:.4g} s")
        before = edge - LOOK_BEFORE_S
        inputs.append(value_at(time, vtop, before) - value_at(time, vcmh, before))
        tops.append(dn_high)
    return np.array(inputs), np.array(tops)


def threshold(inputs, tops):
    """Input midway between the two trials around the one change of decision in a monotonic ramp."""
    changes = np.nonzero(tops[1:] != tops[:-1])[0]
    if changes.size != 1:
        raise MeasureError(f"{changes.size} changes of decision in one ramp, expected one")
    index = changes[0]
    return (inputs[index] + inputs[index + 1]) / 2


def offsets(time, clk, dp, dn, vtop, vcmh):
    """Offset as the mean of the rising and falling thresholds, hysteresis as their difference."""
    turn = time[np.argmax(vtop)]
    inputs, tops = decisions(time, clk, dp, dn, vtop, vcmh)
    edges = crossings(time, clk, (np.max(clk) + np.min(clk)) / 2, rising=True)[: inputs.size]
    rising = edges < turn
    if rising.sum() < 4 or (~rising).sum() < 4:
        raise MeasureError("the ramp has too few trials on one side of its turn")
    up = threshold(inputs[rising], tops[rising])
    down = threshold(inputs[~rising], tops[~rising])
    return (up + down) / 2, abs(up - down)


def main():
    data = read_wrdata(run_folder() / "comparator_offset.dat", columns=5)
    offset, hysteresis = offsets(*data.T)
    print_figure("offset_mv", offset * 1e3)
    print_figure("hysteresis_mv", hysteresis * 1e3)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"comparator_offset_post: {error}")
