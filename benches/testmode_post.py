"""Difference between the code-128 thresholds found in test mode and by conversions."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

STEPS_PER_LSB = 256


def thresholds(log_text):
    found = {}
    for name in ("conversion_threshold_code", "test_mode_threshold_code"):
        values = re.findall(rf"tester: {name} = (\d+)\s*$", log_text, flags=re.MULTILINE)
        if len(values) != 1:
            raise measure.MeasureError(f"expected one {name} line from the tester, found {len(values)}")
        found[name] = int(values[0])
    return found["conversion_threshold_code"], found["test_mode_threshold_code"]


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
