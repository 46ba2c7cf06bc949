"""Code error of the first word after power-up, with the input held from the start."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import levels_post  # noqa: E402
import measure  # noqa: E402

CODES = 256


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise measure.MeasureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError as error:
        raise measure.MeasureError(f"{name} is not a number: {text!r}") from error


def ideal_code(level):
    """Code of an ideal converter for an input given as a share of vref."""
    if not 0.0 <= level <= 1.0:
        raise measure.MeasureError(f"input level {level} is outside 0 to 1 of vref")
    return min(math.floor(level * CODES), CODES - 1)


def main():
    level = environment_number("SIGNOFF_VIN_LEVEL")
    vdd = environment_number("SIGNOFF_VDD")
    data = measure.read_wrdata(measure.run_folder() / "powerup.dat", columns=levels_post.BITS + 1)
    first = levels_post.read_codes(data, vdd, count=1)[0]
    expected = ideal_code(level)
    measure.print_figure("ideal_code", expected)
    if first is None:
        print("note: no valid strobe for the first word")
    else:
        measure.print_figure("first_code", first)
    measure.print_figure("code_error_lsb", levels_post.worst_error([first], [expected]))


if __name__ == "__main__":
    main()
