"""Difference between the code-128 thresholds found in test mode and by conversions."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

STEPS_PER_LSB = 256


def thresholds(log_text):
    codes = []
    for name in ("conversion_threshold_code", "test_mode_threshold_code"):
        value = measure.figure_in_text(log_text, name, "the tester's lines", prefix="tester: ")
        if value != int(value):
            raise measure.MeasureError(f"{name} is not a whole code: {value}")
        codes.append(int(value))
    return tuple(codes)


def difference_lsb(conversion_code, test_code):
    return abs(test_code - conversion_code) / STEPS_PER_LSB


def main():
    folder = measure.run_folder()
    conversion_code, test_code = thresholds((folder / "run.log").read_text())
    measure.print_figure("conversion_threshold_lsb", conversion_code / STEPS_PER_LSB)
    measure.print_figure("test_threshold_lsb", test_code / STEPS_PER_LSB)
    measure.print_figure("threshold_difference_lsb", difference_lsb(conversion_code, test_code))


if __name__ == "__main__":
    main()
