"""Words of the stuck-decision deck, against the logic's watchdog word and the input levels."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import levels_post  # noqa: E402
import measure  # noqa: E402

LEVELS = [220, 138, 75]
STUCK_WORD = 1                  # index of the conversion whose done is held low
STUCK_BIT = 4                   # trial that never completes
BITS = levels_post.BITS
TENTH_CLOCK_BEFORE_STROBE_S = 0.5e-6     # valid rises at the tenth clock, half a clock before its middle


def watchdog_word(level, bit):
    """Word of a conversion whose trial of this bit never completes.

    The bits above it are the level's, the stuck bit reads 1 and every bit below it 0.
    """
    if not 0 <= bit < BITS:
        raise measure.MeasureError(f"no trial bit {bit}")
    if not 0 <= level < 2 ** BITS:
        raise measure.MeasureError(f"level {level} is outside the code range")
    return (level >> (bit + 1) << (bit + 1)) | (1 << bit)


def rise_times(time, signal, level):
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) > level
    return time[np.nonzero(~above[:-1] & above[1:])[0] + 1]


def count_rises(time, signal, level, start, end):
    """Number of rises of the signal through level between start and end."""
    rises = rise_times(time, signal, level)
    return int(np.count_nonzero((rises > start) & (rises < end)))


def valid_delay(time, valid, level, edge):
    """Time in ns from a clock edge to the rise of valid nearest it, within 5 us; None if none."""
    rises = rise_times(time, valid, level)
    rises = rises[np.abs(rises - edge) < 5e-6]
    if rises.size == 0:
        return None
    return float((rises[np.argmin(np.abs(rises - edge))] - edge) * 1e9)


def word_error(code, expected):
    """Error in LSB; a word with no valid strobe counts as the whole range."""
    return 2 ** BITS if code is None else abs(code - expected)


def main():
    folder = measure.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # WORDS
    data = measure.read_wrdata(folder / "levels.dat", columns=BITS + 1)
    codes = levels_post.read_codes(data, vdd, count=len(LEVELS))
    for index, code in enumerate(codes):
        if code is None:
            print(f"note: no valid strobe at the tenth clock of conversion {index}")
    expected = watchdog_word(LEVELS[STUCK_WORD], STUCK_BIT)
    stuck = codes[STUCK_WORD]
    following = codes[STUCK_WORD + 1]
    if stuck is not None:
        measure.print_figure("stuck_code", stuck)
    if following is not None:
        measure.print_figure("next_code", following)
    measure.print_figure("stuck_word_expected", expected)
    measure.print_figure("stuck_word_error_lsb", word_error(stuck, expected))
    measure.print_figure("next_code_error_lsb", word_error(following, LEVELS[STUCK_WORD + 1]))
    measure.print_figure("first_code_error_lsb", word_error(codes[0], LEVELS[0]))
    measure.print_figure("missing_words", sum(code is None for code in codes))

    # HANDSHAKE
    handshake = measure.read_wrdata(folder / "handshake.dat", columns=3)
    time = handshake[:, 0]
    start = levels_post.FIRST_WORD_S + (STUCK_WORD - 1) * levels_post.WORD_PERIOD_S
    end = start + levels_post.WORD_PERIOD_S
    measure.print_figure("decisions_before_stuck", count_rises(time, handshake[:, 1], 0.5 * vdd, start, end))
    measure.print_figure("comparator_decisions", count_rises(time, handshake[:, 2], 0.5 * vdd, start, end))
    delay = valid_delay(time, handshake[:, 3], 0.5 * vdd, end - TENTH_CLOCK_BEFORE_STROBE_S)
    if delay is None:
        print("note: valid never rose within 5 us of the stuck conversion's tenth clock")
    else:
        measure.print_figure("stuck_valid_delay_ns", delay)

    measure.print_figure("cpu_s", levels_post.analysis_seconds((folder / "run.log").read_text()))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"stuck_decision_post: {error}")
