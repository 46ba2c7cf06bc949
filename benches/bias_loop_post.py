"""Loop gain of the bias generator by Middlebrook's double injection at the break in Z."""

import math
import sys

import numpy as np

import measure


def return_ratio(voltage, current):
    """Loop gain from the voltage run (v(z), v(zg)) and the current run (i through the probe).

    The probe source sits from zg (gates) to z (drains and capacitor), and the
    current run injects 1 A into zg, so the current into the gates is 1 - i.
    """
    frequency = voltage[:, 0]
    if current.shape[0] != voltage.shape[0] or not np.allclose(current[:, 0], frequency, rtol=1e-9):
        raise measure.MeasureError("the voltage and current runs have different frequencies")
    drain = voltage[:, 1] + 1j * voltage[:, 2]
    gate = voltage[:, 3] + 1j * voltage[:, 4]
    probe = current[:, 1] + 1j * current[:, 2]
    if np.any(np.abs(gate) == 0) or np.any(np.abs(1 - probe) == 0):
        raise measure.MeasureError("a run has no response at the break")
    voltage_ratio = -drain / gate
    current_ratio = probe / (1 - probe)
    loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    return frequency, loop


def loop_figures(frequency, loop):
    if loop[0].real <= 1 or abs(loop[0].imag) > 0.1 * loop[0].real:
        raise measure.MeasureError(f"low-frequency loop gain {loop[0]:.3g} is not a negative loop above unity")
    margin = measure.phase_margin(frequency, loop.real, loop.imag)
    crossing = np.nonzero(np.abs(loop) <= 1)[0][0]
    return margin, 20 * math.log10(abs(loop[0])), float(frequency[crossing])


def main():
    folder = measure.run_folder()
    voltage = measure.read_wrdata(folder / "voltage.dat", columns=4)
    current = measure.read_wrdata(folder / "current.dat", columns=2)
    margin, gain, crossing = loop_figures(*return_ratio(voltage, current))
    measure.print_figure("phase_margin_deg", margin)
    measure.print_figure("loop_gain_db", gain)
    measure.print_figure("crossover_khz", crossing / 1e3)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"bias_loop: {error}")
