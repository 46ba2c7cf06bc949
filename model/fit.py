import math
import re

import numpy as np

from model.sar_model import BITS, CODES, LINES, ModelError

SUPPLY_HIGH = 1.32              # V, the hold bench's supply step
SUPPLY_LOW = 1.08
HALF_PERIOD = 500e-9            # s, from a code change to the latch clock
TRACK_STEP = 0.025              # of vref, the tracking bench's staircase
CMIM_PERIMETER = 40e-18         # F/um of cap_cmim edge, as in the kit's model
CMIM_AREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}  # F/um2

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


# LOG FIGURES
def figures_in(text):
    """Every 'name = number' line of a log; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figure(figures, name, source):
    if name not in figures:
        raise ModelError(f"{source} printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise ModelError(f"{name} from {source} is not finite")
    return value


# ARRAY
def line_shares(weights, lsb_attenuation):
    """Each line's share of the top plate, bp0 .. bp8.

    The array run gives the lines' ratios, and the converter's own step for eight LSB gives
    the scale, which holds the comparator's input and the wiring that the array run lacks.
    The terminating unit is taken as one mean unit of the bits.
    """
    steps = np.array([figure(weights, f"step{bit}_mv", "the array run") for bit in range(BITS)])
    if np.any(steps <= 0):
        raise ModelError("a bit does not move vtop up in the array run")
    if not 0.3 < lsb_attenuation <= 1:
        raise ModelError(f"top-plate attenuation {lsb_attenuation:.3g} is outside 0.3 to 1")
    unit = steps.sum() / (CODES - 1)
    relative = np.append(steps, unit) / (unit * CODES)
    scale = lsb_attenuation / (relative[3] * CODES / 8)
    return list(relative * scale)


def capacitance_on(netlist, net, cap_corner, cell="cdac"):
    """Capacitance from net to anything inside one subcircuit: cap_cmim units and extracted C."""
    if cap_corner not in CMIM_AREA:
        raise ModelError(f"unknown cap corner {cap_corner!r}")
    inside = False
    seen = False
    total = 0.0
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or net not in fields[1:3]:
            continue
        if fields[0][0] in "Xx" and len(fields) > 3 and fields[3] == "cap_cmim":
            size = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            try:
                length, width = (float(size[key].rstrip("u")) for key in ("l", "w"))
            except (KeyError, ValueError) as error:
                raise ModelError(f"cap_cmim without a size in microns: {line}") from error
            total += length * width * CMIM_AREA[cap_corner] + 2 * (length + width) * CMIM_PERIMETER
        elif fields[0][0] in "Cc" and len(fields) > 3:
            try:
                total += float(fields[3])
            except ValueError as error:
                raise ModelError(f"capacitor without a plain value: {line}") from error
    if not seen:
        raise ModelError(f"netlist has no subcircuit {cell}")
    if total <= 0:
        raise ModelError(f"no capacitance on {net} in {cell}")
    return total


def fit_offset(offset_lsb, shares, vref):
    """Comparator offset at the top plate, once the array's own MSB weight is taken out.

    The offset run bisects the MSB threshold, which moves with the MSB weight as well as with
    the comparator and the top-plate injection. The model already holds the weight.
    """
    threshold = vref / 2 + offset_lsb * vref / CODES
    return sum(shares) * threshold - shares[BITS - 1] * vref


# SAMPLER
def tracking_table(delays, vref):
    """Levels and per-line delays from the tracking run's table of steps (rows) by lines."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 2 or delays.shape[1] != LINES or delays.shape[0] < 2:
        raise ModelError(f"tracking table of shape {delays.shape}, expected steps by {LINES} lines")
    if np.any(delays <= 0) or np.any(delays > 1e-6):
        raise ModelError("a tracking delay is outside 0 to 1 us")
    levels = (np.arange(delays.shape[0]) + 0.5) * TRACK_STEP * vref
    return list(levels), [list(row) for row in delays.T]


# REFERENCE SETTLING
def settle_tau(settle_s, holdoff_s, step_v, vref):
    """Single-pole time constant from the time to settle a step to a quarter LSB."""
    if not 0 <= holdoff_s < settle_s:
        raise ModelError(f"settling time {settle_s:.3g} s is not after the hold-off {holdoff_s:.3g} s")
    tolerance = vref / CODES / 4
    if step_v <= tolerance:
        raise ModelError(f"MSB step {step_v:.3g} V is within the settling tolerance")
    return (settle_s - holdoff_s) / math.log(step_v / tolerance)


def trial_time(holdoff_s):
    if not 0 <= holdoff_s < HALF_PERIOD:
        raise ModelError(f"hold-off {holdoff_s:.3g} s is outside the half clock period")
    return HALF_PERIOD - holdoff_s


# SUPPLY
def supply_coupling(hold_shift_mv):
    """Shift of vtop - vcmh per volt of supply, from the hold bench's 1.32 to 1.08 V step."""
    return hold_shift_mv * 1e-3 / (SUPPLY_LOW - SUPPLY_HIGH)
