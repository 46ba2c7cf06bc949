"""Input-referred comparator noise from .noise, with a check that rhigh makes thermal noise."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, print_figure, read_wrdata, run_folder  # noqa: E402

BOLTZMANN = 1.380649e-23
LOW_HZ = 10.0
HIGH_HZ = 1e9
RESISTOR_TOLERANCE = 0.1
LATCH_BALANCE_V = 1e-3


def integrated_rms(frequency, density, low=LOW_HZ, high=HIGH_HZ):
    """RMS of a noise density in V/sqrt(Hz) over low to high, by the trapezoid rule on the power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise MeasureError(f"spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                           f"not {low:.3g} to {high:.3g} Hz")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    keep = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    power = density[keep] ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency[keep]))))


def resistor_ratio(density, resistance, temperature_c):
    """Measured over expected thermal noise density of a resistor."""
    if resistance <= 0:
        raise MeasureError("resistor check reads a non-positive resistance")
    expected = math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * resistance)
    return float(density) / expected


def referred_to_input(preamp_rms, latch_rms, gain):
    """Preamplifier noise and the latch's own noise divided by the preamplifier gain, in quadrature."""
    if gain <= 0:
        raise MeasureError(f"preamplifier gain {gain:.3g} is not positive")
    if preamp_rms < 0 or latch_rms < 0:
        raise MeasureError("negative rms noise")
    return math.hypot(preamp_rms, latch_rms / gain)


def main():
    folder = run_folder()
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    spectrum = read_wrdata(folder / "comparator_noise_spectrum.dat", columns=1)
    gain = read_wrdata(folder / "comparator_noise_gain.dat", columns=1)[0, 1]
    check = read_wrdata(folder / "comparator_noise_check.dat", columns=1)
    resistance = abs(read_wrdata(folder / "comparator_noise_check_ohm.dat", columns=1)[0, 1])
    if gain < 1:
        raise MeasureError(f"preamplifier gain {gain:.3g} is below 1")

    ratio = resistor_ratio(check[0, 1], resistance, float(temperature))
    print_figure("resistor_noise_ratio", ratio)
    if abs(ratio - 1) > RESISTOR_TOLERANCE:
        raise MeasureError(f"rhigh noise is {ratio:.3g} of 4kTR; the noise figure would be wrong")

    # The latch must sit at its balanced point, or its gain and noise mean nothing.
    balance = read_wrdata(folder / "comparator_noise_latch_op.dat", columns=2)[0, 1]
    if abs(balance) > LATCH_BALANCE_V:
        raise MeasureError(f"latch settled {balance * 1e3:.3g} mV off its balanced point")
    latch = read_wrdata(folder / "comparator_noise_latch.dat", columns=1)

    preamp = integrated_rms(spectrum[:, 0], spectrum[:, 1]) / gain
    latch_rms = integrated_rms(latch[:, 0], latch[:, 1])
    print_figure("noise_gain", gain)
    print_figure("preamp_noise_uv_rms", preamp * 1e6)
    print_figure("latch_noise_uv_rms", latch_rms * 1e6)
    print_figure("noise_uv_rms", referred_to_input(preamp, latch_rms, gain) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"comparator_noise_post: {error}")
