"""Corners of the locked limits file and a plain ngspice runner for the sizing sweeps."""

import os
import subprocess
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bandtag_sar.limits.toml"


class SimulationError(RuntimeError):
    pass


def pdk_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise SimulationError(f"no ngspice models under {models}")
    return models


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    table = {}
    for corner in data["corner"]:
        table[corner["name"]] = {
            "process": corner["process"],
            "vdd": float(corner["vdd"]),
            "temp": float(corner["temp"]),
            "res": corner.get("res", "typ"),
            "cap": corner.get("cap", "typ"),
        }
    return table


def header(corner):
    models = pdk_models()
    process = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}[corner["process"]]
    lines = [
        f".lib {models}/cornerMOSlv.lib {process}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = pdk_models().parent / "osdi"
    lines = ["set ng_nomodcheck", "set num_threads=1"]
    for name in ("psp103.osdi", "r3_cmc.osdi"):
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def run_deck(text, outputs, timeout=600, reader=None):
    """Run one deck in a folder of its own; return each wrdata output as an array."""
    with tempfile.TemporaryDirectory(prefix="sizing_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(spiceinit())
        (folder / "run.sp").write_text(text)
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout
        )
        log = result.stdout + result.stderr
        if result.returncode != 0 or "error" in log.lower().replace("errors: 0", ""):
            raise SimulationError(log[-3000:])
        arrays = {}
        for name in outputs:
            path = folder / name
            if not path.exists():
                raise SimulationError(f"ngspice wrote no {name}\n{log[-2000:]}")
            arrays[name] = (reader or read_wrdata)(path)
        return arrays


def read_wrdata(path):
    """wrdata writes x y pairs for each vector; keep x once and the y columns."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(value) for value in fields])
        except ValueError as error:
            raise SimulationError(f"{path}: unparsed line {line!r}") from error
    if not rows:
        raise SimulationError(f"{path}: no data")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise SimulationError(f"{path}: ragged rows")
    data = np.array(rows)
    return np.column_stack([data[:, 0]] + [data[:, i] for i in range(1, data.shape[1], 2)])


def junctions(width_um, extension_um=0.34):
    """Source and drain areas and perimeters of a one-finger device."""
    area = width_um * extension_um
    perimeter = 2 * (width_um + extension_um)
    return f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"
