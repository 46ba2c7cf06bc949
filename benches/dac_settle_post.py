"""MSB settling of the DAC top plate after sample falls, at 0 V and at full scale."""

import os
import sys

import numpy as np

import measure

MINIMUM_STEP = 0.25  # volts the MSB trial must move vtop
FINAL_AFTER = 1e-6  # vtop's final value of a frame, after sample falls
LEVEL_SPAN_LSB = 4  # the two inputs near vref/2 lie 4 LSB apart
FRAMES = ["zero", "full", "below", "above"]


def falling_edges(time, sample):
    """Times of every fall of sample through half its high level."""
    level = 0.5 * sample.max()
    if level < 0.25:
        raise measure.MeasureError("sample never rises in the record")
    falls = np.nonzero((sample[:-1] >= level) & (sample[1:] < level))[0]
    edges = []
    for index in falls:
        fraction = (sample[index] - level) / (sample[index] - sample[index + 1])
        edges.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return edges


def frame_settle(time, top, edge, band, sign):
    """Settling time of one MSB trial, whose step must have the given sign."""
    end = edge + FINAL_AFTER
    final = measure.value_at(time, top, end)
    step = final - measure.value_at(time, top, edge)
    if sign * step < MINIMUM_STEP:
        raise measure.MeasureError(f"vtop moves by {step:.3g} V, the MSB did not switch as the input asks")
    inside = time <= end
    return measure.settle_time(time[inside], top[inside], edge, band, final=final)


def msb_settle(data, vref):
    """Settling times at 0 V and full scale and vtop's step per LSB near vcmh."""
    time, top, sample, reference = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    edges = falling_edges(time, sample)
    if len(edges) != len(FRAMES):
        raise measure.MeasureError(f"sample falls {len(edges)} times, expected {len(FRAMES)}")
    edge = dict(zip(FRAMES, edges))

    # One code step at vtop, from the two inputs near vref/2. It is read against vcmh, because
    # the Vcm that both nodes sample still carries the earlier frames' steps.
    below = measure.value_at(time, top - reference, edge["below"] + FINAL_AFTER)
    above = measure.value_at(time, top - reference, edge["above"] + FINAL_AFTER)
    code_step = (below - above) / LEVEL_SPAN_LSB
    if code_step <= 0:
        raise measure.MeasureError(f"vtop does not fall as the input rises ({code_step:.3g} V a code)")
    # the top plate's parasitics shrink the step, but never to half
    if not 0.5 * vref / 256 < code_step < 1.02 * vref / 256:
        raise measure.MeasureError(f"vtop moves {code_step * 1e3:.3g} mV a code, outside half to all of vref/256")

    band = code_step / 4
    zero = frame_settle(time, top, edge["zero"], band, +1)
    full = frame_settle(time, top, edge["full"], band, -1)
    return {"zero": zero, "full": full, "code_step": code_step}


def main():
    vref = os.environ.get("SIGNOFF_VREF")
    if vref is None:
        raise measure.MeasureError("SIGNOFF_VREF is not set")
    data = measure.read_wrdata(measure.run_folder() / "settle.dat", columns=3)
    result = msb_settle(data, float(vref))
    measure.print_figure("msb_settle_zero_ns", result["zero"] * 1e9)
    measure.print_figure("msb_settle_full_ns", result["full"] * 1e9)
    measure.print_figure("msb_settle_ns", max(result["zero"], result["full"]) * 1e9)
    measure.print_figure("code_step_mv", result["code_step"] * 1e3)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"dac_settle: {error}")
