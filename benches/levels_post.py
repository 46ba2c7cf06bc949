"""Codes of the levels deck: each word is read in the middle of its valid strobe."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

LEVELS = [1, 254, 18, 237, 35, 220, 52, 203, 68, 187, 85, 170, 102, 153, 119, 136]
FIRST_WORD_S = 14.0e-6          # middle of the first valid strobe
WORD_PERIOD_S = 10.0e-6
BITS = 8


def read_codes(data, vdd, count=len(LEVELS), first=FIRST_WORD_S, period=WORD_PERIOD_S):
    """Codes at each strobe from columns time, valid, data7 .. data0.

    A word whose strobe never comes is None. A record that ends before a strobe is an error.
    """
    if data.shape[1] != BITS + 2:
        raise measure.MeasureError(f"expected time, valid and {BITS} data columns, got {data.shape[1]}")
    time = data[:, 0]
    codes = []
    for index in range(count):
        when = first + index * period
        valid = measure.value_at(time, data[:, 1], when)
        if valid < 0.5 * vdd:
            codes.append(None)
            continue
        code = 0
        for bit in range(BITS):
            level = measure.value_at(time, data[:, 2 + bit], when)
            if 0.1 * vdd < level < 0.9 * vdd:
                raise measure.MeasureError(f"word {index} bit {BITS - 1 - bit} is at {level:.3f} V")
            code = 2 * code + (1 if level > 0.5 * vdd else 0)
        codes.append(code)
    return codes


def worst_error(codes, levels=LEVELS):
    """Worst code error in LSB. A missing word counts as the whole range, 256 LSB."""
    if len(codes) != len(levels):
        raise measure.MeasureError(f"{len(codes)} codes for {len(levels)} levels")
    return max(2 ** BITS if code is None else abs(code - level) for code, level in zip(codes, levels))


def analysis_seconds(log_text):
    return measure.figure_in_text(log_text, "Total analysis time (seconds)", "run.log")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--levels", default=",".join(str(level) for level in LEVELS),
                        help="codes whose centres the deck applies, in order")
    parser.add_argument("--data", default="levels.dat")
    arguments = parser.parse_args()
    levels = [int(level) for level in arguments.levels.split(",")]

    folder = measure.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_wrdata(folder / arguments.data, columns=BITS + 1)
    codes = read_codes(data, vdd, count=len(levels))
    for level, code in zip(levels, codes):
        if code is None:
            print(f"note: no valid strobe for the word of level {level}")
        else:
            measure.print_figure(f"code_at_{level:03d}", code)
    measure.print_figure("missing_words", sum(code is None for code in codes))
    measure.print_figure("code_error_lsb", worst_error(codes, levels))
    measure.print_figure("cpu_s", analysis_seconds((folder / "run.log").read_text()))


if __name__ == "__main__":
    main()
