#!/usr/bin/env python3
"""Size the sampler's transmission gates, top-plate switches and Vcm buffer from the project's tables."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402

UNIT_FF = 6.2                # cap_cmim unit near 2 um x 2 um
WIRE_SHARE = 0.10            # wire and reference-switch junctions on a line
SPREAD_ROW_NS = 3.0
SPREAD_TARGET_NS = 1.5       # half the row, for mismatch and the table's 10 mV step
VCM = 0.45
SAMPLE_NS = 2000.0
ARRAY_PF = 256 * UNIT_FF / 1000
VCMH_PF = 64 * UNIT_FF / 1000 + 1.14  # with the comparator's balance capacitor
BIAS_NA = 250.0
# The drawn array puts 28, 45, 81 and 49 fF of wiring on bp0, bp1, bp2 and bp8 (extracted), against
# 6 to 25 fF of units, so the small lines get gates well above their share of the MSB gate.
SMALL_LINE_BOOST = {0: 3.0, 1: 1.8, 2: 1.3, 8: 5.0}


def per_um(corner, kind):
    rows = [row for row in tables.read_table("switch.csv") if row["corner"] == corner]
    vin = np.array([row["vin"] for row in rows])
    column = {"nmos": "r_nmos", "pmos": "r_pmos"}[kind]
    return vin, np.array([row[column] * row["w_um"] for row in rows])


def tgate_resistance(corner, width_n_um, width_p_um):
    vin, r_n = per_um(corner, "nmos")
    _, r_p = per_um(corner, "pmos")
    return vin, 1.0 / (width_n_um / r_n + width_p_um / r_p)


# TRANSMISSION GATES
def size_tgate():
    msb_ff = 128 * UNIT_FF * (1 + WIRE_SHARE)
    best = None
    for ratio in np.arange(1.0, 3.01, 0.25):
        _, resistance = tgate_resistance("ss_cold", 1.0, ratio)
        width_n = resistance.max() * msb_ff * 1e-15 / (SPREAD_TARGET_NS * 1e-9)
        total = width_n * (1 + ratio)
        if best is None or total < best[2]:
            best = (ratio, width_n, total)
    ratio, width_n, total = best
    width_n = float(np.ceil(width_n))
    print("transmission gate, ss_cold, from tables/switch.csv")
    for corner in ("tt", "ss_cold", "ff_hot"):
        vin, resistance = tgate_resistance(corner, 1.0, 1.0)
        print(f"  {corner:8s} plain gate Wn=Wp=1 um: peak {resistance.max() / 1e3:7.1f} kohm at vin "
              f"{vin[resistance.argmax()]:.2f} V, least {resistance.min() / 1e3:5.2f} kohm")
    print(f"  best Wp/Wn {ratio:.2f}: MSB line needs Wn {width_n:.0f} um, Wp {width_n * ratio:.0f} um")
    for corner in ("tt", "ss_cold", "ff_hot"):
        vin, resistance = tgate_resistance(corner, width_n, width_n * ratio)
        delay = resistance * msb_ff * 1e-15 * 1e9
        print(f"  {corner:8s} MSB line delay {delay.min():5.2f} to {delay.max():5.2f} ns, "
              f"spread {delay.max() - delay.min():5.2f} ns (row {SPREAD_ROW_NS} ns)")
    print("  plain gate holds the row, so no bootstrap")
    for bit in range(9):
        units = 2 ** bit if bit < 8 else 1
        scale = units / 128 * SMALL_LINE_BOOST.get(bit, 1.0)
        print(f"  bp{bit}: {units:3d} units, Wn {width_n * scale:6.3f} um, Wp {width_n * ratio * scale:6.3f} um")
    return width_n, ratio


# TOP-PLATE SWITCHES
def size_top_switch():
    width_um = 3.2
    for corner in ("tt", "ss_cold", "ff_hot"):
        resistance = float(tables.switch_resistance(corner, "nmos", VCM, width_um))
        tau_ns = resistance * ARRAY_PF * 1e-12 * 1e9
        settle = SAMPLE_NS / tau_ns
        print(f"top switch W={width_um} um at Vcm {VCM} V, {corner:8s}: {resistance / 1e3:5.1f} kohm, "
              f"tau {tau_ns:5.1f} ns on {ARRAY_PF:.2f} pF, {settle:5.0f} tau in the sample phase")
    print(f"vcmh switch W={width_um} um on {VCMH_PF:.2f} pF: about the same tau and injection per farad")
    print("each NMOS has a PMOS of 5/8 its width beside it for the top plate thrown above vdd")


# VCM BUFFER
TAIL_COPIES = 8              # diode copies in series
SINK_FINGERS = 5
MILLER_PF = 1.0
DECAP_PF = 0.38
EXCURSION_NS = 300.0         # vcm far from its level after a full-scale step


def size_buffer():
    tail_na = BIAS_NA / TAIL_COPIES
    half_na = tail_na / 2
    bias_branch_na = 2 * half_na          # two copies of the load
    output_na = SINK_FINGERS * bias_branch_na
    total_na = tail_na + bias_branch_na + output_na
    print(f"buffer: tail {tail_na:.1f} nA ({TAIL_COPIES} diode copies in series), sink bias {bias_branch_na:.1f} nA, "
          f"output {output_na:.0f} nA ({SINK_FINGERS} sink fingers, {output_na / half_na:.0f} load fingers on the source), "
          f"{total_na:.0f} nA from vdd")
    for corner in ("tt", "ss_cold", "ff_hot"):
        diode = tables.device_curve(corner, "nmos", 4.0)
        vgs_diode = float(np.interp(np.log(BIAS_NA * 1e-9), np.log(diode["id_per_um"]), diode["vgs"]))
        pair = tables.device_curve(corner, "nmos", 1.0)
        vgs_pair = float(np.interp(np.log(half_na * 1e-9 / 2.0), np.log(pair["id_per_um"]), pair["vgs"]))
        gm_id = float(np.interp(np.log(half_na * 1e-9 / 2.0), np.log(pair["id_per_um"]), pair["gm_id"]))
        gm_us = gm_id * half_na * 1e-3
        crossover_khz = gm_us / (2 * np.pi * MILLER_PF) * 1e3
        pair_text = f"pair VGS {vgs_pair:.3f} V" if vgs_pair > pair["vgs"].min() else "pair below the table at VGS 0"
        print(f"  {corner:8s} diode VGS {vgs_diode:.3f} V, {pair_text} at {VCM} V common mode, "
              f"pair gm {gm_us:.3f} uS, loop crossover near {crossover_khz:.0f} kHz")

    # The first stage slews the Miller capacitor with its whole tail while vcm is far off, and
    # the loop removes that windup only at its own crossover, so the tail is kept small.
    windup_mv = tail_na * EXCURSION_NS / MILLER_PF * 1e-3
    print(f"  windup of a in a {EXCURSION_NS:.0f} ns excursion: {windup_mv:.1f} mV on {MILLER_PF} pF")
    high_pf = ARRAY_PF + VCMH_PF + DECAP_PF
    jump_v = ARRAY_PF / (ARRAY_PF + VCMH_PF + DECAP_PF)
    print(f"  high state {high_pf:.1f} pF, low state {DECAP_PF} pF decap plus wiring; "
          f"a 1 V step on the array first throws vcm by up to {jump_v:.2f} V")


# WAKE-UP
WAKE_TAIL_COPIES = 6         # diode fingers in the wake-up tail
FLAG_SHARE = 1 / 8           # flag device's share of the vcm side
HOLD_FINGERS = 32            # load fingers on the hold of a
HOLD_COPIES = 2              # diode copies sinking from the hold
SWITCH_SWING_V = 0.6         # s falls this far before the keeper takes over
FLAG_CAP_FF = 84.0


def size_wake():
    tail_na = WAKE_TAIL_COPIES * BIAS_NA
    source_na = tail_na * (1 - FLAG_SHARE)
    moving_pf = DECAP_PF + MILLER_PF
    slew = source_na * 1e-9 / (moving_pf * 1e-12) * 1e-6
    print(f"wake-up stage: tail {tail_na:.0f} nA, sources up to {source_na:.0f} nA into "
          f"{moving_pf:.0f} pF (decap and Miller), {slew:.2f} V/us, {VCM / slew:.1f} us for {VCM} V")
    hold_na = HOLD_COPIES * BIAS_NA
    print(f"  hold of a: {hold_na:.0f} nA in {HOLD_FINGERS} load fingers, {hold_na / HOLD_FINGERS:.1f} nA a finger "
          f"against {BIAS_NA / TAIL_COPIES / 2:.1f} nA in the load")
    miller_na = MILLER_PF * slew * 1e3
    print(f"  the Miller capacitor pushes {miller_na:.0f} nA into the hold while vcm slews, "
          f"under its {hold_na:.0f} nA")
    flag_na = tail_na / 2 * FLAG_SHARE
    hold_us = FLAG_CAP_FF * 1e-15 * SWITCH_SWING_V / (flag_na * 1e-9) * 1e6
    print(f"  flag {flag_na:.0f} nA at balance on {FLAG_CAP_FF:.0f} fF: release {hold_us:.2f} us after the balance")
    for corner in ("tt", "ss_cold", "ff_hot"):
        pair = tables.device_curve(corner, "nmos", 4.0)
        vgs = float(np.interp(np.log(tail_na * 1e-9 / 4.0), np.log(pair["id_per_um"]), pair["vgs"]))
        print(f"  {corner:8s} pair VGS {vgs:.3f} V with the whole tail on ref, tail headroom {VCM - vgs:.3f} V")


def main():
    size_tgate()
    size_top_switch()
    size_buffer()
    size_wake()


if __name__ == "__main__":
    main()
