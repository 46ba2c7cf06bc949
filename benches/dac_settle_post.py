"""MSB settling of the DAC top plate to a quarter LSB after sample falls."""

import os
import sys

import numpy as np

import measure

MINIMUM_STEP = 0.25  # volts the MSB trial must move vtop


def falling_edge(time, sample):
    level = 0.5 * sample[0]
    if sample[0] <= 0.5 or sample[-1] >= level:
        raise measure.MeasureError("sample does not fall in the record")
    below = np.nonzero(sample < level)[0][0]
    fraction = (sample[below - 1] - level) / (sample[below - 1] - sample[below])
    return float(time[below - 1] + fraction * (time[below] - time[below - 1]))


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
