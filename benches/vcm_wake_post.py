"""Vcm error at the end of the first sampling phase after en rises, the wake-up time, and
whether the wake-up hold has let go."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

EN_RISE = 0.2e-6
SAMPLE_END = 4.5e-6
SETTLED = 20e-6
TOLERANCE = 2e-3
LEVEL_SHARE = 0.45


def positive_volts(name):
    text = os.environ.get(name)
    if text is None:
        raise measure.MeasureError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError as error:
        raise measure.MeasureError(f"{name} is not a number: {text!r}") from error
    if value <= 0:
        raise measure.MeasureError(f"{name} is {value} V")
    return value


def reference_volts():
    return positive_volts("SIGNOFF_VREF")


def main():
    folder = measure.run_folder()
    level = LEVEL_SHARE * reference_volts()
    conversion = measure.read_wrdata(folder / "vcm_wake.dat", columns=1)
    idle = measure.read_wrdata(folder / "vcm_idle.dat", columns=1)
    hold = measure.read_wrdata(folder / "wake_hold.dat", columns=1)
    settled = measure.value_at(conversion[:, 0], conversion[:, 1], SETTLED)
    hold_at_end = measure.value_at(hold[:, 0], hold[:, 1], SETTLED)
    at_sample_end = measure.value_at(conversion[:, 0], conversion[:, 1], SAMPLE_END)

    # The wake time is read from the run with the array idle, because every later sampling
    # phase moves Vcm by more than the 2 mV band and would hide the wake itself.
    wake = measure.settle_time(idle[:, 0], idle[:, 1], EN_RISE, TOLERANCE, final=settled)

    measure.print_figure("vcm_settled_v", settled)
    measure.print_figure("vcm_level_error_mv", abs(settled - level) * 1e3)
    measure.print_figure("vcm_wake_mv", abs(at_sample_end - settled) * 1e3)
    measure.print_figure("vcm_wake_us", wake * 1e6)
    measure.print_figure("wake_hold_unreleased", int(hold_at_end > positive_volts("SIGNOFF_VDD") / 2))


if __name__ == "__main__":
    main()
