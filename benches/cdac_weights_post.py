"""Bit weight errors and the top plate's parasitic share from the cdac's top-plate steps."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BITS = 8
CODES = 2 ** BITS - 1
MINIMUM_SHARE = 0.5  # the bits together must move vtop by at least half of vref


def steps_from_log(text):
    steps = [measure.figure_in_text(text, f"step{bit}_mv", "run.log") for bit in range(BITS)]
    coupling = measure.figure_in_text(text, "vcmh_coupling_mv", "run.log")
    vcmh_step = measure.figure_in_text(text, "vcmh_step_mv", "run.log")
    vref = measure.figure_in_text(text, "vref_v", "run.log")
    return steps, coupling, vcmh_step, vref


def weight_errors(steps):
    """Each bit's error in LSB against its share of the line through codes 0 and 255."""
    if len(steps) != BITS:
        raise measure.MeasureError(f"expected {BITS} steps, got {len(steps)}")
    if any(step <= 0 for step in steps):
        raise measure.MeasureError("a bit does not move vtop up")
    lsb = sum(steps) / CODES
    return [step / lsb - 2 ** bit for bit, step in enumerate(steps)]


def parasitic_share(steps, coupling, vcmh_step, vref):
    """Capacitance from vtop to vss and the supplies, as a share of the bottom plates' capacitance.

    The terminating unit cannot be switched, so it is taken as one mean unit of the eight bits.
    vcmh's coupling is read from its own step and left out.
    """
    if vref <= 0 or vcmh_step <= 0:
        raise measure.MeasureError("vref and the vcmh step must be positive")
    bottom = sum(steps) * (CODES + 1) / CODES / (vref * 1e3)
    if bottom < MINIMUM_SHARE:
        raise measure.MeasureError(f"the bits move vtop by only {bottom:.3g} of vref")
    vcmh = coupling / vcmh_step
    if not 0 <= vcmh < 1 - bottom:
        raise measure.MeasureError(f"vcmh coupling {vcmh:.3g} is outside 0 to {1 - bottom:.3g}")
    return (1 - bottom - vcmh) / bottom, vcmh / bottom


def main():
    text = (measure.run_folder() / "run.log").read_text()
    steps, coupling, vcmh_step, vref = steps_from_log(text)
    errors = weight_errors(steps)
    for bit, error in enumerate(errors):
        measure.print_figure(f"weight_error{bit}_lsb", error)
    measure.print_figure("weight_error_lsb", max(abs(error) for error in errors))
    measure.print_figure("weight_error_sum_lsb", sum(abs(error) for error in errors))
    vss, vcmh = parasitic_share(steps, coupling, vcmh_step, vref)
    measure.print_figure("vtop_parasitic_pct", vss * 100)
    measure.print_figure("vcmh_coupling_pct", vcmh * 100)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"cdac_weights: {error}")
