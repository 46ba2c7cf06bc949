#!/usr/bin/env python3
"""Write the record of the levels deck over mismatch seeds at ss_cold into doc/crossings.rst."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

RUNS = ROOT / "build" / "sim" / "levels_seeds" / "spec" / "levels"
BEGIN = ".. levels seeds record begins"
END = ".. levels seeds record ends"
CORNER = "ss_cold"
SEEDS = 8

# ngspice's own words for a run that stopped or went wrong
STOPS = re.compile(r"Timestep too small.*|Error: time reversal.*|simulation\(s\) aborted|^Error:.*|^ERROR.*", re.M)


class RecordError(RuntimeError):
    pass


def figure(text, name, source):
    try:
        return measure.figure_in_text(text, name, source)
    except measure.MeasureError as error:
        raise RecordError(str(error)) from error


def read_seed(folder):
    """(code error in LSB or None, CPU seconds or None, why the run gave no code error)."""
    log, post = folder / "run.log", folder / "post.log"
    if not log.exists():
        return None, None, "no run log"
    stops = STOPS.findall(log.read_text(errors="replace"))
    if stops:
        return None, None, " ".join(stops[0].split())
    if not post.exists():
        return None, None, "no result: the run was cut off or its log was refused"
    text = post.read_text(errors="replace")
    return figure(text, "code_error_lsb", post), figure(text, "cpu_s", post), ""


def read_runs(runs, corner=CORNER, seeds=SEEDS):
    folders = {int(match[1]): path for path in runs.glob(f"{corner}_sample_*")
               if (match := re.fullmatch(rf"{corner}_sample_(\d+)", path.name))}
    if sorted(folders) != list(range(1, seeds + 1)):
        raise RecordError(f"expected samples 1 to {seeds} at {corner} in {runs}, found {sorted(folders) or 'none'}")
    return {seed: read_seed(folders[seed]) for seed in sorted(folders)}


def worst(records):
    """The largest code error, or None where any seed gave none."""
    errors = [error for error, _, _ in records.values()]
    return None if any(error is None for error in errors) else max(errors)


def table(records):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Seed", "     - Code error (LSB)", "     - Analysis time (s)"]
    for seed, (error, seconds, why) in records.items():
        if error is None:
            lines += [f"   * - {seed}", f"     - stopped: {why}", "     - none"]
        else:
            lines += [f"   * - {seed}", f"     - {error:g}", f"     - {seconds:.0f}"]
    return "\n".join(lines) + "\n"


def replace_record(document, text):
    if document.count(BEGIN) != 1 or document.count(END) != 1:
        raise RecordError("the document must hold one pair of record markers")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n\n{text}\n{END}{tail}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--document", type=Path, default=ROOT / "doc" / "crossings.rst")
    arguments = parser.parse_args()
    try:
        records = read_runs(arguments.runs)
        arguments.document.write_text(replace_record(arguments.document.read_text(), table(records)))
    except RecordError as error:
        sys.exit(f"levels seeds record: {error}")
    for seed, (error, _, why) in records.items():
        print(f"seed {seed}: " + (f"stopped: {why}" if error is None else f"code error {error:g} LSB"))
    print(f"wrote {arguments.document}")
    if worst(records) is None:
        sys.exit("levels seeds record: a seed gave no code error")


if __name__ == "__main__":
    main()
