"""MSB settling of the DAC top plate to a quarter LSB after sample falls."""

import os
import sys

import numpy as np

import measure

MINIMUM_STEP = 0.25  # volts the MSB trial must move vtop


def falling_edge(time, sample):
    """Time of the first fall of sample through half its high level."""
    level = 0.5 * sample.max()
    if level < 0.25:
        raise measure.MeasureError("sample never rises in the record")
    falls = np.nonzero((sample[:-1] >= level) & (sample[1:] < level))[0]
    if falls.size == 0:
        raise measure.MeasureError("sample does not fall in the record")
    index = falls[0]
    fraction = (sample[index] - level) / (sample[index] - sample[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def msb_settle(data, vref):
    time, top, sample = data[:, 0], data[:, 1], data[:, 2]
    edge = falling_edge(time, sample)
    step = top[-1] - measure.value_at(time, top, edge)
    if step < MINIMUM_STEP:
        raise measure.MeasureError(f"vtop moves by {step:.3g} V, the MSB did not switch to vref")
    return measure.settle_time(time, top, edge, vref / 256 / 4)


def main():
    vref = os.environ.get("SIGNOFF_VREF")
    if vref is None:
        raise measure.MeasureError("SIGNOFF_VREF is not set")
    data = measure.read_wrdata(measure.run_folder() / "settle.dat", columns=2)
    measure.print_figure("msb_settle_ns", msb_settle(data, float(vref)) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"dac_settle: {error}")
