#!/usr/bin/env python3
"""Sweep sg13_lv devices at each locked corner into gm/ID, switch and delay tables."""

import argparse
import csv
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

LENGTHS_UM = [0.13, 0.26, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 2.0
VGS_STEP = 0.005
VDS_DELTA = 0.02
SWITCH_WIDTH_UM = 1.0
INVERTER_NMOS_UM = [0.5, 1.0, 2.0]
LOADS_FF = [5.0, 20.0, 80.0]
TABLES = kit.ROOT / "tables"


# MEASUREMENTS
def gm_over_id(vgs, current):
    """Slope of ln(ID) against VGS, taken by central differences."""
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise ValueError("drain current must be positive for gm/ID")
    return np.gradient(np.log(current), np.asarray(vgs, dtype=float))


def intrinsic_gain(gm, current, current_high, vds_delta):
    gds = (np.asarray(current_high) - np.asarray(current)) / vds_delta
    if np.any(gds <= 0):
        raise ValueError("output conductance must be positive")
    return gm / gds


def threshold_constant_current(vgs, current, width_um, length_um, density=100e-9):
    """VGS where ID reaches density times W/L."""
    target = density * width_um / length_um
    current = np.asarray(current)
    if not (current[0] < target < current[-1]):
        raise ValueError("sweep does not cross the threshold current")
    return float(np.interp(np.log(target), np.log(current), vgs))


def switch_resistance(vdrop, current):
    current = np.abs(np.asarray(current, dtype=float))
    if np.any(current <= 0):
        raise ValueError("switch carries no current")
    return vdrop / current


# DECKS
def device_deck(corner, device, length_um, vds):
    sign = 1 if device == "nmos" else -1
    junction = kit.junctions(WIDTH_UM)
    vdd = corner["vdd"]
    return f"""gm/ID sweep
{kit.header(corner)}
xm d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u {junction}
vg g 0 0
vd d 0 {sign * vds}
.control
dc vg 0 {sign * vdd} {sign * VGS_STEP}
wrdata low.dat {'-' if sign > 0 else ''}i(vd)
alter vd dc = {sign * (vds + VDS_DELTA)}
dc vg 0 {sign * vdd} {sign * VGS_STEP}
wrdata high.dat {'-' if sign > 0 else ''}i(vd)
.endc
.end
"""


def switch_deck(corner):
    vdd = corner["vdd"]
    junction = kit.junctions(SWITCH_WIDTH_UM)
    lines = []
    for name, gate_n, gate_p in (("nmos", vdd, None), ("pmos", None, 0.0), ("tgate", vdd, 0.0)):
        if gate_n is not None:
            lines.append(f"xn_{name} a_{name} gn b_{name} 0 sg13_lv_nmos w={SWITCH_WIDTH_UM}u l=0.13u {junction}")
        if gate_p is not None:
            lines.append(f"xp_{name} a_{name} gp b_{name} vdd sg13_lv_pmos w={SWITCH_WIDTH_UM}u l=0.13u {junction}")
        lines.append(f"e_{name} c_{name} 0 vin 0 1")
        lines.append(f"vdrop_{name} c_{name} b_{name} -1m")
        lines.append(f"vsense_{name} vin a_{name} 0")
    body = "\n".join(lines)
    return f"""switch sweep
{kit.header(corner)}
vdd vdd 0 {vdd}
vgn gn 0 {vdd}
vgp gp 0 0
vin vin 0 0
{body}
.control
dc vin 0.001 1.0 0.01
wrdata switch.dat i(vsense_nmos) i(vsense_pmos) i(vsense_tgate)
.endc
.end
"""


def delay_deck(corner, width_n_um, load_ff):
    vdd = corner["vdd"]
    width_p_um = 2 * width_n_um
    return f"""inverter delay
{kit.header(corner)}
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)
xn out in 0 0 sg13_lv_nmos w={width_n_um}u l=0.13u {kit.junctions(width_n_um)}
xp out in vdd vdd sg13_lv_pmos w={width_p_um}u l=0.13u {kit.junctions(width_p_um)}
cl out 0 {load_ff}f
.control
tran 2p 11n
meas tran fall trig v(in) val={vdd / 2} rise=1 targ v(out) val={vdd / 2} fall=1
meas tran rise trig v(in) val={vdd / 2} fall=1 targ v(out) val={vdd / 2} rise=1
echo fall = $&fall > delay.dat
echo rise = $&rise >> delay.dat
.endc
.end
"""


# SWEEPS
def sweep_device(job):
    corner_name, corner, device, length_um = job
    vds = corner["vdd"] / 2
    data = kit.run_deck(device_deck(corner, device, length_um, vds), ["low.dat", "high.dat"])
    vgs = np.abs(data["low.dat"][:, 0])
    low = data["low.dat"][:, 1]
    high = data["high.dat"][:, 1]
    start = np.argmax(low > 1e-13)
    vgs, low, high = vgs[start:], low[start:], high[start:]
    gmid = gm_over_id(vgs, low)
    gain = intrinsic_gain(gmid * low, low, high, VDS_DELTA)
    vth = threshold_constant_current(vgs, low, WIDTH_UM, length_um)
    rows = []
    for index in range(len(vgs)):
        rows.append([corner_name, device, length_um, round(vgs[index], 4), low[index] / WIDTH_UM,
                     gmid[index], gain[index], vth])
    return rows


def sweep_switch(job):
    corner_name, corner = job
    data = kit.run_deck(switch_deck(corner), ["switch.dat"])["switch.dat"]
    rows = []
    for row in data:
        resistances = [switch_resistance(1e-3, value) for value in row[1:4]]
        rows.append([corner_name, round(row[0], 4), SWITCH_WIDTH_UM] + [float(r) for r in resistances])
    return rows


def parse_delay(text):
    values = {}
    for line in text.splitlines():
        if "=" in line:
            name, value = line.split("=", 1)
            values[name.strip()] = float(value.split()[0])
    if set(values) != {"fall", "rise"}:
        raise ValueError(f"delay output lacks rise or fall: {text!r}")
    return values


def sweep_delay(job):
    corner_name, corner, width_n_um, load_ff = job
    text = kit.run_deck(delay_deck(corner, width_n_um, load_ff), ["delay.dat"],
                        reader=lambda path: path.read_text())["delay.dat"]
    values = parse_delay(text)
    return [[corner_name, width_n_um, load_ff, values["fall"] * 1e12, values["rise"] * 1e12]]


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=TABLES)
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    corners = kit.corners()

    device_jobs = [(name, corner, device, length) for name, corner in corners.items()
                   for device in ("nmos", "pmos") for length in LENGTHS_UM]
    switch_jobs = list(corners.items())
    delay_jobs = [(name, corner, width, load) for name, corner in corners.items()
                  for width in INVERTER_NMOS_UM for load in LOADS_FF]

    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        device_rows = [row for rows in pool.map(sweep_device, device_jobs) for row in rows]
        switch_rows = [row for rows in pool.map(sweep_switch, switch_jobs) for row in rows]
        delay_rows = [row for rows in pool.map(sweep_delay, delay_jobs) for row in rows]

    note = "# generated by sizing/sweep_tables.py; rebuild with make tables"
    for name, header, rows in (
        ("gmid.csv", ["corner", "device", "l_um", "vgs", "id_per_um", "gm_id", "gain", "vth"], device_rows),
        ("switch.csv", ["corner", "vin", "w_um", "r_nmos", "r_pmos", "r_tgate"], switch_rows),
        ("delay.csv", ["corner", "wn_um", "load_ff", "fall_ps", "rise_ps"], delay_rows),
    ):
        path = arguments.out / name
        write_csv(path, header, rows)
        path.write_text(note + "\n" + path.read_text())
    print(f"wrote {len(device_rows)} device, {len(switch_rows)} switch and {len(delay_rows)} delay rows")


if __name__ == "__main__":
    main()
