"""The longest ngspice runs of a sign-off run, with their benches' time-outs."""

import argparse
import sys
import tomllib
from pathlib import Path

import measure

ANALYSIS = "Total analysis time (seconds)"


def bench_minutes(config_path):
    """Each bench's time-out in minutes from a configuration, None where it keeps signoff's own."""
    config = tomllib.loads(Path(config_path).read_text())
    return {bench["name"]: bench.get("minutes") for bench in config.get("bench", [])}


def bench_of(log, run_folder):
    """The bench that a run log belongs to: the folder below spec/, or the fault's folder."""
    parts = log.relative_to(run_folder).parts
    if "spec" in parts and parts.index("spec") + 1 < len(parts) - 1:
        return parts[parts.index("spec") + 1]
    return None


def deck_times(run_folder):
    """(seconds, log) for every ngspice run below a sign-off run folder, longest first."""
    run_folder = Path(run_folder)
    if not run_folder.is_dir():
        raise measure.MeasureError(f"missing run folder {run_folder}")
    times = []
    for log in sorted(run_folder.rglob("run.log")):
        text = log.read_text(errors="replace")
        if ANALYSIS not in text:
            continue
        times.append((measure.figure_in_text(text, ANALYSIS, str(log)), log))
    if not times:
        raise measure.MeasureError(f"no ngspice run with its analysis time below {run_folder}")
    return sorted(times, key=lambda item: item[0], reverse=True)


def report(run_folder, config_path, count):
    minutes = bench_minutes(config_path)
    lines = []
    for seconds, log in deck_times(run_folder)[:count]:
        bench = bench_of(log, Path(run_folder))
        limit = minutes.get(bench)
        timeout = f"time-out {limit * 60} s" if limit else "signoff's own time-out"
        lines.append(f"{seconds:8.1f} s of CPU  {log.relative_to(run_folder)}  ({timeout})")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder")
    parser.add_argument("config")
    parser.add_argument("--count", type=int, default=3)
    arguments = parser.parse_args()
    for line in report(arguments.run_folder, arguments.config, arguments.count):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"deck_times: {error}")
