#!/usr/bin/env python3
"""Operating point and loop estimate of the VGS/R bias generator from the gm/ID tables."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402

CORNERS = {"tt": (1.2, 1.0), "ss_cold": (1.08, 1.25 * 1.11), "ff_hot": (1.32, 0.75 * 0.87)}  # vdd, rhigh factor
UNIT_CURRENT = 125e-9  # one PMOS unit; ibias is two units
PMOS_UNIT = (0.3, 8.0)  # w, l in um
NMOS_UNIT = (0.15, 4.0)
TABLE_LENGTH = 4.0  # longest length in the tables; longer devices are scaled by W/L
SHEET_OHM = 1360.0
RESISTOR = (0.5, 420.0)  # rhigh w, l in um
CAP_FF_PER_UM2 = 1.5
CAP_SIDE_UM = 21.0


def at_density(corner, device, width_um, length_um, current):
    """gm/ID and VGS of a device carrying the given current, taken from the L = 4 um curve."""
    curve = tables.device_curve(corner, device, TABLE_LENGTH)
    density = current / width_um * length_um / TABLE_LENGTH
    strong = curve["vgs"] > 0.05
    order = np.argsort(curve["id_per_um"][strong])
    log_density = np.log(curve["id_per_um"][strong][order])
    gm_id = float(np.interp(math.log(density), log_density, curve["gm_id"][strong][order]))
    vgs = float(np.interp(math.log(density), log_density, curve["vgs"][strong][order]))
    return gm_id, vgs


def main():
    resistance_typ = SHEET_OHM * RESISTOR[1] / (RESISTOR[0] - 0.04)
    cap = CAP_FF_PER_UM2 * CAP_SIDE_UM ** 2 * 1e-15
    print(f"R1 rhigh w={RESISTOR[0]}u l={RESISTOR[1]}u: {resistance_typ / 1e6:.2f} Mohm typical")
    print(f"CZ cap_cmim {CAP_SIDE_UM}u x {CAP_SIDE_UM}u: {cap * 1e12:.2f} pF")
    print("corner   I1/nA  VGS1/V  gmid_N1  VSG1/V  gmid_P1  Z/V   Gm/uS  fc/kHz  tau/ns  Idd/uA")
    for corner, (vdd, factor) in CORNERS.items():
        resistance = resistance_typ * factor
        # Solve I*R1 = VGS(MN1 at I) by bisection on the current.
        low, high = 1e-9, 2e-6
        for _ in range(60):
            current = math.sqrt(low * high)
            _, vgs = at_density(corner, "nmos", 2 * NMOS_UNIT[0], NMOS_UNIT[1], current)
            if current * resistance > vgs:
                high = current
            else:
                low = current
        gmid_n, vgs = at_density(corner, "nmos", 2 * NMOS_UNIT[0], NMOS_UNIT[1], current)
        gmid_p, vsg = at_density(corner, "pmos", PMOS_UNIT[0], PMOS_UNIT[1], current / 2)
        gm_feeder = gmid_p * current
        transconductance = 0.5 * gm_feeder * (gmid_n * vgs - 1)
        crossover = transconductance / (2 * math.pi * cap)
        supply = current * (1 + 1 + 0.5 + 0.5 + 2) + current / 16
        print(f"{corner:8s} {current * 1e9:6.0f}  {vgs:6.3f}  {gmid_n:7.1f}  {vsg:6.3f}  {gmid_p:7.1f}"
              f"  {vdd - vsg:4.2f}  {transconductance * 1e6:5.2f}  {crossover / 1e3:6.0f}"
              f"  {1e9 / (2 * math.pi * crossover):6.0f}  {supply * 1e6:6.2f}")


if __name__ == "__main__":
    main()
