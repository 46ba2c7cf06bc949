#!/usr/bin/env python3
"""Write the results table of doc/datasheet.rst from the values of sign-off runs."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = ".. results table begins"
END = ".. results table ends"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_BENCHES = {"model"}
# Figures that the model bench prints again from one of its block runs on transistors.
BLOCK_RUN_PREFIX = "sampled_"
EXTRACTED_MARK = ", extracted by Magic"


class TableError(RuntimeError):
    pass


# LIMITS
def read_config(path, root=ROOT):
    """Rows of a configuration in the order of the table, included files first."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"missing {path}")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from error
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows = {}
    for include in includes:
        rows.update(read_config(root / include, root))
    for spec in config.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise TableError(f"{path}: a row without a name or a figure")
        if "min" not in spec and "max" not in spec:
            raise TableError(f"{path}: row {spec['name']} has no limit")
        if spec["name"] in rows:
            raise TableError(f"{path}: row {spec['name']} is given twice")
        rows[spec["name"]] = spec
    return rows


# VALUES
def read_values(text, source="values.csv"):
    """Every value of every row, as (where, value, unit, netlist) in file order."""
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != COLUMNS:
        raise TableError(f"{source}: header {header} is not {COLUMNS}")
    values = {}
    for number, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise TableError(f"{source}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError as error:
            raise TableError(f"{source}:{number}: unparsed value {value!r}") from error
        if not math.isfinite(number_value) or not row or not where:
            raise TableError(f"{source}:{number}: incomplete line")
        values.setdefault(row, []).append((where, number_value, unit, netlist))
    if not values:
        raise TableError(f"{source}: no values")
    return values


def worst(spec, values):
    """The entry of values nearest its limit or furthest past it."""
    if not values:
        raise TableError(f"row {spec['name']} has no values")

    def margin(entry):
        value = entry[1]
        margins = []
        if "max" in spec:
            margins.append(spec["max"] - value)
        if "min" in spec:
            margins.append(value - spec["min"])
        return min(margins)

    return min(values, key=margin)


def meets(spec, value):
    return ("max" not in spec or value <= spec["max"]) and ("min" not in spec or value >= spec["min"])


# SOURCES
def extracted_cells(folder, bench):
    """Cells that signoff gave a bench from their extracted layout, from its run folders."""
    cells = set()
    for listing in sorted((Path(folder) / "spec" / bench).glob("*/cells.spice")):
        for line in listing.read_text().splitlines()[:400]:
            if line.startswith("* ") and line.endswith(EXTRACTED_MARK):
                cells.add(line[2:-len(EXTRACTED_MARK)])
    return sorted(cells)


def source(folder, bench, netlist, figure=""):
    if bench in MODEL_BENCHES and not figure.startswith(BLOCK_RUN_PREFIX):
        return "model"
    if netlist == "layout":
        return "extracted"
    if netlist == "configured":
        return "logic"
    if netlist == "schematic":
        cells = extracted_cells(folder, bench)
        return "schematic" + "".join(f", extracted {cell}" for cell in cells)
    raise TableError(f"unknown netlist {netlist!r} of bench {bench}")


# TABLE
def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts)


def assign_runs(configs, runs):
    """Each run's values, matched to the one configuration that holds all of its rows."""
    matched = []
    for label, folder, values in runs:
        owners = [index for index, rows in enumerate(configs) if set(values) <= set(rows)]
        if not owners:
            unknown = sorted(set(values) - set().union(*configs))
            raise TableError(f"run {label}: rows {unknown or sorted(values)} belong to no single configuration")
        matched.append((owners[0], label, folder, values))
    return matched


def table_rows(configs, runs):
    """One line a row: about, limit, worst, unit, where, source, run, status."""
    matched = assign_runs(configs, runs)
    lines = []
    for index, rows in enumerate(configs):
        for name, spec in rows.items():
            stretch = " (stretch)" if spec.get("stretch") else ""
            bench, figure = spec["figure"].split(".", 1)
            found = [(number, folder, values[name]) for number, (owner, _, folder, values)
                     in enumerate(matched, 1) if owner == index and name in values]
            if not found:
                lines.append([spec.get("about", name), limit_text(spec), "", spec.get("unit", ""),
                              "", "", "", "not measured" + stretch])
                continue
            number, folder, entries = found[0]
            where, value, unit, netlist = worst(spec, entries)
            if unit != spec.get("unit", ""):
                raise TableError(f"row {name}: unit {unit!r} is not {spec.get('unit', '')!r}")
            status = ("met" if meets(spec, value) else "missed") + stretch
            lines.append([spec.get("about", name), limit_text(spec), f"{value:.5g}", unit,
                          where, source(folder, bench, netlist, figure), str(number), status])
    return lines


def render(lines, runs):
    text = ["The figures in the table come from these runs:", ""]
    text += [f"{number}. {label}" for number, (label, _, _) in enumerate(runs, 1)]
    text += ["", ".. list-table::", "   :header-rows: 1", "   :widths: 40 12 10 6 16 16 6 12", ""]
    header = ["Row", "Limit", "Worst", "Unit", "Where", "From", "Run", "Status"]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return "\n".join(text) + "\n"


def replace_table(document, text):
    if document.count(BEGIN) != 1 or document.count(END) != 1:
        raise TableError("the document must hold one pair of table markers")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n\n{text}\n{END}{tail}"


def read_run(label, folder):
    values = Path(folder) / "spec" / "values.csv"
    if not values.exists():
        raise TableError(f"missing {values}")
    return label, Path(folder), read_values(values.read_text(), str(values))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, action="append", required=True,
                        help="a configuration, in the order of the table")
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("NAME", "FOLDER"),
                        help="a run's name and folder; an earlier run gives a row before a later one")
    parser.add_argument("--document", type=Path, default=ROOT / "doc" / "datasheet.rst")
    arguments = parser.parse_args()
    try:
        configs = [read_config(path) for path in arguments.config]
        runs = [read_run(label, folder) for label, folder in arguments.run]
        lines = table_rows(configs, runs)
        text = render(lines, runs)
        arguments.document.write_text(replace_table(arguments.document.read_text(), text))
    except TableError as error:
        sys.exit(f"results table: {error}")
    for line in lines:
        if not line[-1].startswith("met"):
            print(f"{line[-1]}: {line[0]}")
    print(f"wrote {arguments.document}")


if __name__ == "__main__":
    main()
