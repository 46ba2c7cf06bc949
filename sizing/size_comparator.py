#!/usr/bin/env python3
"""Comparator sizes from the gm/ID tables: preamplifier pair, loads, tail and latch pair."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402

CORNERS = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}
VCM = 0.45
BIAS_A = 236e-9                       # generator output at tt, from bias_supply
TAIL_UNITS = 6
MIRROR_GAIN = 1.0                     # the copy into the PMOS diode is cascoded
TAIL_A = TAIL_UNITS * BIAS_A * MIRROR_GAIN

PAIR_W_UM, PAIR_L_UM = 24.0, 1.0
TAIL_UNIT_W_UM, TAIL_UNIT_L_UM = 8.0, 8.0
TABLE_L_UM = 4.0                       # longest length in the tables
LATCH_W_UM, LATCH_L_UM = 1.0, 0.26
OUTPUT_CM_V = 0.63                     # preamp output level at tt, raised so that ff_hot keeps a gain of 10

# input balance, from droop_hold at tt without the balance capacitor
VTOP_DROOP_MV, VCMH_DROOP_MV = 8.0, 21.6
VCMH_PF = 0.65                         # 64 array units, the pair's gate, the switch and the wire
CMIM_FF_UM2 = 1.5

RHIGH_SHEET = 1360.0
RHIGH_W_UM = 0.5
RHIGH_BENDS = 9
RHIGH_HEAD_OHM = 2 * 80e-6 / 0.5e-6    # rzspec / w at each end

# mismatch constants of the kit (mV um)
AVT_PMOS, AVT_NMOS = 2.2, 3.9


# LOOK-UPS
def at_density(corner, device, length_um, density):
    """gm/ID and VGS where the device carries the given current per um of width."""
    curve = tables.device_curve(corner, device, length_um)
    strong = curve["id_per_um"] > 1e-12
    current = curve["id_per_um"][strong]
    if not current[0] <= density <= current[-1]:
        raise tables.TableError(f"{density:.3g} A/um outside the {device} sweep at {corner}")
    log_current = np.log(current)
    return {
        "gm_id": float(np.interp(math.log(density), log_current, curve["gm_id"][strong])),
        "vgs": float(np.interp(math.log(density), log_current, curve["vgs"][strong])),
    }


def rhigh_length_um(resistance):
    """Segment length of a bent rhigh of the chosen width for a target resistance."""
    weff = RHIGH_W_UM - 0.04
    # the model narrows weff once more by its xw of 0.04 um
    leff = (resistance - RHIGH_HEAD_OHM) * (weff - 0.04) / RHIGH_SHEET
    bend = (2 / 1.85 * weff + 0.18) * RHIGH_BENDS
    return (leff - bend) / (RHIGH_BENDS + 1)


# PREAMPLIFIER
def preamplifier():
    side = TAIL_A / 2
    load = OUTPUT_CM_V / side
    branch = BIAS_A * MIRROR_GAIN
    print(f"tail {TAIL_A * 1e6:.2f} uA ({TAIL_UNITS} units of {branch * 1e9:.0f} nA), "
          f"preamplifier total {(TAIL_A + branch) * 1e6:.2f} uA")
    print(f"load {load / 1e3:.0f} kohm: rhigh w={RHIGH_W_UM} um, b={RHIGH_BENDS}, "
          f"l={rhigh_length_um(load):.2f} um per segment")
    print("corner   gm/ID  VSG    source  tail VSD  max drain  gain at CM")
    for corner, vdd in CORNERS.items():
        pair = at_density(corner, "pmos", PAIR_L_UM, side / PAIR_W_UM)
        # the tail unit is looked up at the table's longest length with the same current per square
        tail = at_density(corner, "pmos", TABLE_L_UM,
                          BIAS_A * MIRROR_GAIN / TAIL_UNIT_W_UM * TAIL_UNIT_L_UM / TABLE_L_UM)
        source = VCM + pair["vgs"]
        headroom = vdd - source
        # saturation needs about 4 UT beyond weak inversion; 2/(gm/ID) covers both regions.
        # The table has the bulk on the source; the pair's well on vdd lifts the source a little
        # more, which comparator_dc reads back as tail_headroom_mv.
        saturation = 2 / pair["gm_id"]
        print(f"{corner:8s} {pair['gm_id']:5.1f}  {pair['vgs']:.3f}  {source:.3f}   "
              f"{headroom:.3f} (needs {2 / tail['gm_id']:.3f})  {source - saturation:.3f}      "
              f"{pair['gm_id'] * OUTPUT_CM_V:.1f}")
    return side


# KICKBACK
def kickback():
    """A 30 fF cap_cmim on each preamp output divides the latch's charge kick before it reaches the pair."""
    unit = 1.5                                         # fF/um^2
    side = math.sqrt(30 / unit)
    print(f"kick capacitor: cap_cmim {side:.1f} um x {side:.1f} um, {unit * side * side:.0f} fF")
    load = OUTPUT_CM_V / (TAIL_A / 2)
    print(f"preamp output time constant with about 45 fF: {load * 45e-15 * 1e9:.0f} ns")


# INPUT BALANCE
def balance():
    """cap_cmim that brings vcmh to the top plate's capacitance, from the droop of each node."""
    added = VCMH_PF * (VCMH_DROOP_MV / VTOP_DROOP_MV - 1)
    side = math.sqrt(added * 1e3 / CMIM_FF_UM2)
    print(f"balance capacitor on vcmh: {added:.2f} pF, cap_cmim {side:.1f} um x {side:.1f} um")


# LATCH
def latch():
    print("latch pair overdrive at the preamp output level")
    for corner in CORNERS:
        curve = tables.device_curve(corner, "nmos", LATCH_L_UM)
        print(f"{corner:8s} Vth {curve['vth'][0]:.3f} V, overdrive {OUTPUT_CM_V - curve['vth'][0]:.3f} V")


# OFFSET
def offset(side):
    gain = at_density("tt", "pmos", PAIR_L_UM, side / PAIR_W_UM)["gm_id"] * OUTPUT_CM_V
    pair = math.sqrt(2) * AVT_PMOS / math.sqrt(PAIR_W_UM * PAIR_L_UM)
    latch_pair = math.sqrt(2) * AVT_NMOS / math.sqrt(LATCH_W_UM * LATCH_L_UM)
    total = math.hypot(pair, latch_pair / gain)
    print(f"offset sigma: pair {pair:.2f} mV, latch {latch_pair:.1f} mV / gain {gain:.1f}, "
          f"total {total:.2f} mV (resistor mismatch excluded)")


if __name__ == "__main__":
    offset(preamplifier())
    kickback()
    balance()
    latch()
