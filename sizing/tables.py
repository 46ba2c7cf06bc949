"""Look-ups in the project's own gm/ID, switch and delay tables."""

import csv
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent.parent / "tables"


class TableError(ValueError):
    pass


def read_table(name, folder=TABLES):
    path = Path(folder) / name
    if not path.exists():
        raise TableError(f"missing table {path}; run make tables")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    rows = []
    for row in reader:
        parsed = {}
        for key, value in row.items():
            if key is None or value is None:
                raise TableError(f"{path}: ragged row {row}")
            try:
                parsed[key] = float(value)
            except ValueError:
                parsed[key] = value
        rows.append(parsed)
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def device_curve(corner, device, length_um, folder=TABLES):
    rows = [row for row in read_table("gmid.csv", folder)
            if row["corner"] == corner and row["device"] == device and abs(row["l_um"] - length_um) < 1e-9]
    if not rows:
        raise TableError(f"no gm/ID rows for {device} L={length_um} um at {corner}")
    return {key: np.array([row[key] for row in rows]) for key in ("vgs", "id_per_um", "gm_id", "gain", "vth")}


def at_gm_id(corner, device, length_um, gm_id, folder=TABLES):
    """Current density, VGS and intrinsic gain where the device runs at the given gm/ID."""
    curve = device_curve(corner, device, length_um, folder)
    order = np.argsort(curve["gm_id"])
    gm_ids = curve["gm_id"][order]
    if not gm_ids[0] <= gm_id <= gm_ids[-1]:
        raise TableError(f"gm/ID {gm_id} outside {gm_ids[0]:.2f} to {gm_ids[-1]:.2f}")
    strong = curve["vgs"] > curve["vth"][0] - 0.3
    order = np.argsort(curve["gm_id"][strong])
    pick = {key: value[strong][order] for key, value in curve.items()}
    return {
        "id_per_um": float(np.interp(gm_id, pick["gm_id"], pick["id_per_um"])),
        "vgs": float(np.interp(gm_id, pick["gm_id"], pick["vgs"])),
        "gain": float(np.interp(gm_id, pick["gm_id"], pick["gain"])),
    }


def switch_resistance(corner, kind, vin, width_um=1.0, folder=TABLES):
    rows = [row for row in read_table("switch.csv", folder) if row["corner"] == corner]
    if not rows:
        raise TableError(f"no switch rows at {corner}")
    column = {"nmos": "r_nmos", "pmos": "r_pmos", "tgate": "r_tgate"}[kind]
    vins = np.array([row["vin"] for row in rows])
    resistance = np.array([row[column] for row in rows]) * rows[0]["w_um"] / width_um
    return np.interp(vin, vins, resistance)


def inverter_delay_ps(corner, width_n_um, load_ff, folder=TABLES):
    rows = [row for row in read_table("delay.csv", folder)
            if row["corner"] == corner and abs(row["wn_um"] - width_n_um) < 1e-9]
    if not rows:
        raise TableError(f"no delay rows for Wn={width_n_um} um at {corner}")
    loads = np.array([row["load_ff"] for row in rows])
    worst = np.array([max(row["fall_ps"], row["rise_ps"]) for row in rows])
    return float(np.interp(load_ff, loads, worst))
