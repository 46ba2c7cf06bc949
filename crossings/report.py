#!/usr/bin/env python3
"""Write the crossings table of doc/crossings.rst from the values of a crossings run."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "crossings.toml"
VALUES = ROOT / "build" / "signoff" / "crossings" / "spec" / "values.csv"
BEGIN = ".. crossings table begins"
END = ".. crossings table ends"


class ReportError(RuntimeError):
    pass


def read_rows(config_text):
    config = tomllib.loads(config_text)
    rows = {}
    for spec in config.get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise ReportError(f"row {spec['name']} has no limit")
        rows[spec["name"]] = spec
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not rows or not corners:
        raise ReportError("the configuration has no rows or no corners")
    return rows, corners


def read_values(values_text):
    values = {}
    reader = csv.DictReader(values_text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise ReportError("values have no row, where and value columns")
    for line in reader:
        # "ss_hot temp=85", "ff_cold sample 3" or "ff_hot_low_supply, sigma of 8 samples"
        corner = re.split(r"[\s,]+", line["where"].strip())[0]
        try:
            value = float(line["value"])
        except (TypeError, ValueError) as error:
            raise ReportError(f"unparsed value {line['value']!r} of {line['row']}") from error
        values.setdefault((line["row"], corner), []).append(value)
    return values


def worst(spec, figures):
    """The figure nearest its limit, or past it, of all runs at one corner."""
    return max(figures) if "max" in spec else min(figures)


def meets(spec, value):
    return ("max" not in spec or value <= spec["max"]) and ("min" not in spec or value >= spec["min"])


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


def table(rows, corners, values):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit"] + [f"     - {corner}" for corner in corners]
    missed = []
    for name, spec in rows.items():
        lines += [f"   * - {spec.get('about', name)}", f"     - {limit_text(spec)}"]
        for corner in corners:
            figures = values.get((name, corner))
            if "corners" in spec and corner not in spec["corners"]:
                # A row that its configuration runs at named crossings only.
                lines.append("     - not run here" if not figures else f"     - {worst(spec, figures):.4g}")
                continue
            if not figures:
                lines.append("     - no value")
                missed.append((name, corner, None))
                continue
            value = worst(spec, figures)
            if meets(spec, value):
                lines.append(f"     - {value:.4g}")
            else:
                lines.append(f"     - {value:.4g} (missed)")
                missed.append((name, corner, value))
    return "\n".join(lines) + "\n", missed


def replace_table(document, text):
    if document.count(BEGIN) != 1 or document.count(END) != 1:
        raise ReportError("the document must hold one pair of table markers")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n\n{text}\n{END}{tail}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--document", type=Path, default=ROOT / "doc" / "crossings.rst")
    arguments = parser.parse_args()
    try:
        if not arguments.values.exists():
            raise ReportError(f"missing {arguments.values}; run make crossings first")
        rows, corners = read_rows(arguments.config.read_text())
        text, missed = table(rows, corners, read_values(arguments.values.read_text()))
        arguments.document.write_text(replace_table(arguments.document.read_text(), text))
    except ReportError as error:
        sys.exit(f"crossings report: {error}")
    for name, corner, value in missed:
        print(f"missed: {name} at {corner}: {'no value' if value is None else value}")
    print(f"wrote {arguments.document}")


if __name__ == "__main__":
    main()
