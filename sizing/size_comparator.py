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
SINK_W_UM, SINK_L_UM = 1.0, 16.0       # output level is the sinks' VGS at half the tail
LOAD_SEGMENT_UM = 53.8                 # longest that kept the 0.5 mV memory trial at ff_hot_low_supply
OUTPUT_PF = 0.020                      # pair drain, sink, latch gate and wire on each output
PAIR_HEADROOM_MIN_V = 0.15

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


def rhigh_ohm(segment_um):
    """Resistance of a bent rhigh of the chosen width and segment length."""
    weff = RHIGH_W_UM - 0.04
    bend = (2 / 1.85 * weff + 0.18) * RHIGH_BENDS
    leff = segment_um * (RHIGH_BENDS + 1) + bend
    return leff * RHIGH_SHEET / (weff - 0.04) + RHIGH_HEAD_OHM


def sink(corner, current):
    """Sink VGS, gm/ID and output resistance, looked up at the table's longest length."""
    # same current per square as the long device; ro scales with length
    point = at_density(corner, "nmos", TABLE_L_UM, current / SINK_W_UM * SINK_L_UM / TABLE_L_UM)
    curve = tables.device_curve(corner, "nmos", TABLE_L_UM)
    strong = curve["id_per_um"] > 1e-12
    density = current / SINK_W_UM * SINK_L_UM / TABLE_L_UM
    intrinsic = float(np.interp(math.log(density), np.log(curve["id_per_um"][strong]), curve["gain"][strong]))
    point["ro"] = intrinsic / (point["gm_id"] * current) * SINK_L_UM / TABLE_L_UM
    return point


# PREAMPLIFIER
def preamplifier():
    side = TAIL_A / 2
    load = rhigh_ohm(LOAD_SEGMENT_UM)
    branch = BIAS_A * MIRROR_GAIN
    print(f"tail {TAIL_A * 1e6:.2f} uA ({TAIL_UNITS} units of {branch * 1e9:.0f} nA), "
          f"preamplifier total {(TAIL_A + branch) * 1e6:.2f} uA")
    print(f"load {load / 1e3:.0f} kohm: rhigh w={RHIGH_W_UM} um, b={RHIGH_BENDS}, l={LOAD_SEGMENT_UM} um "
          f"per segment, output time constant {load * OUTPUT_PF * 1e-3:.0f} ns with {OUTPUT_PF * 1e3:.0f} fF")
    print(f"sinks {SINK_W_UM}/{SINK_L_UM} um")
    print("corner   gm/ID  VSG    source  tail VSD  level  pair VSD  sink gm/ID  gain")
    for corner, vdd in CORNERS.items():
        pair = at_density(corner, "pmos", PAIR_L_UM, side / PAIR_W_UM)
        # the tail unit is looked up at the table's longest length with the same current per square
        tail = at_density(corner, "pmos", TABLE_L_UM,
                          BIAS_A * MIRROR_GAIN / TAIL_UNIT_W_UM * TAIL_UNIT_L_UM / TABLE_L_UM)
        level = sink(corner, side)
        # The table has the bulk on the source; the pair's well on vdd lifts the source a little
        # more, which comparator_dc reads back as tail_headroom_mv and pair_headroom_mv.
        source = VCM + pair["vgs"]
        headroom = vdd - source
        pair_vsd = source - level["vgs"]
        gain = pair["gm_id"] * side / (1 / load + 1 / level["ro"])
        flag = "" if pair_vsd >= PAIR_HEADROOM_MIN_V else "  short"
        print(f"{corner:8s} {pair['gm_id']:5.1f}  {pair['vgs']:.3f}  {source:.3f}   "
              f"{headroom:.3f} (needs {2 / tail['gm_id']:.3f})  {level['vgs']:.3f}  {pair_vsd:.3f}     "
              f"{level['gm_id']:5.1f}       {gain:.1f}{flag}")
    return side


# INPUT BALANCE
def balance():
    """cap_cmim that brings vcmh to the top plate's capacitance, from the droop of each node."""
    added = VCMH_PF * (VCMH_DROOP_MV / VTOP_DROOP_MV - 1)
    side = math.sqrt(added * 1e3 / CMIM_FF_UM2)
    print(f"balance capacitor on vcmh: {added:.2f} pF, cap_cmim {side:.1f} um x {side:.1f} um")


# LATCH
def latch(side):
    print("latch pair overdrive at the preamp output level")
    for corner in CORNERS:
        curve = tables.device_curve(corner, "nmos", LATCH_L_UM)
        level = sink(corner, side)["vgs"]
        print(f"{corner:8s} Vth {curve['vth'][0]:.3f} V, overdrive {level - curve['vth'][0]:.3f} V")


# OFFSET
def offset(side):
    """Input offset sigma at tt; the sinks' mismatch reaches the input scaled by their gm over the pair's."""
    load = rhigh_ohm(LOAD_SEGMENT_UM)
    pair_point = at_density("tt", "pmos", PAIR_L_UM, side / PAIR_W_UM)
    sink_point = sink("tt", side)
    gain = pair_point["gm_id"] * side / (1 / load + 1 / sink_point["ro"])
    pair = math.sqrt(2) * AVT_PMOS / math.sqrt(PAIR_W_UM * PAIR_L_UM)
    sinks = math.sqrt(2) * AVT_NMOS / math.sqrt(SINK_W_UM * SINK_L_UM) * sink_point["gm_id"] / pair_point["gm_id"]
    latch_pair = math.sqrt(2) * AVT_NMOS / math.sqrt(LATCH_W_UM * LATCH_L_UM)
    total = math.sqrt(pair ** 2 + sinks ** 2 + (latch_pair / gain) ** 2)
    print(f"offset sigma: pair {pair:.2f} mV, sinks {sinks:.2f} mV, latch {latch_pair:.1f} mV / gain {gain:.1f}, "
          f"total {total:.2f} mV (resistor mismatch carries no current at balance)")


if __name__ == "__main__":
    half_tail = preamplifier()
    offset(half_tail)
    balance()
    latch(half_tail)
