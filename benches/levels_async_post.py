"""Codes and decision windows of the asynchronous levels deck."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import levels_post  # noqa: E402
import measure  # noqa: E402

WINDOW_LIMIT_NS = 4000.0        # half of the eight clocks that the frame leaves the decisions


def crossings(time, signal, level, falling):
    """Times where signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if falling:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    times = []
    for index in indices:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return times


def decision_windows(time, sample, wake, vdd):
    """Time from each fall of sample to the next fall of wake, in ns.

    wake falls at the eighth decision. A window with no fall of wake before the next fall of
    sample, or before the record ends, is None.
    """
    if len(time) < 2:
        raise measure.MeasureError("the window record is empty")
    ends = crossings(time, sample, 0.5 * vdd, falling=True)
    sleeps = crossings(time, wake, 0.5 * vdd, falling=True)
    if not ends:
        raise measure.MeasureError("sample never falls")
    windows = []
    for index, start in enumerate(ends):
        limit = ends[index + 1] if index + 1 < len(ends) else time[-1]
        after = [when for when in sleeps if start < when <= limit]
        windows.append((after[0] - start) * 1e9 if after else None)
    return windows


def worst_window(windows):
    """Longest window in ns; a missing one counts as the whole frame, 10000 ns."""
    if not windows:
        raise measure.MeasureError("no decision window")
    return max(10000.0 if window is None else window for window in windows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--levels", default=",".join(str(level) for level in levels_post.LEVELS),
                        help="codes whose centres the deck applies, in order")
    arguments = parser.parse_args()
    levels = [int(level) for level in arguments.levels.split(",")]

    folder = measure.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_wrdata(folder / "levels.dat", columns=levels_post.BITS + 1)
    codes = levels_post.read_codes(data, vdd, count=len(levels))
    for level, code in zip(levels, codes):
        if code is None:
            print(f"note: no valid strobe for the word of level {level}")
        else:
            measure.print_figure(f"code_at_{level:03d}", code)
    measure.print_figure("missing_words", sum(code is None for code in codes))
    measure.print_figure("code_error_lsb", levels_post.worst_error(codes, levels))

    window = measure.read_wrdata(folder / "window.dat", columns=2)
    windows = decision_windows(window[:, 0], window[:, 1], window[:, 2], vdd)
    if len(windows) < len(levels):
        raise measure.MeasureError(f"{len(windows)} sampling phases for {len(levels)} words")
    measure.print_figure("conversions_timed", len(windows))
    measure.print_figure("decision_window_ns", worst_window(windows))
    measure.print_figure("cpu_s", levels_post.analysis_seconds((folder / "run.log").read_text()))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"levels_async_post: {error}")
