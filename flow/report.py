import argparse
import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
POWER_CORNER = "typ"


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def parse_sta(text):
    """Worst slack of each check over the corners, its corner and endpoint, and the power."""
    slacks = {}
    power = None
    for number_of_line, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        where = f"timing report line {number_of_line}"
        if not fields:
            continue
        if fields[0] == "slack" and len(fields) == 5:
            _, corner, check, value, endpoint = fields
            if corner not in CORNERS or check not in CHECKS:
                raise ReportError(f"{where}: unknown corner or check in '{line}'")
            slacks.setdefault((corner, check), []).append((number(value, where), endpoint))
        elif fields[0] == "power" and len(fields) == 6:
            if fields[1] != POWER_CORNER or power is not None:
                raise ReportError(f"{where}: unexpected power line '{line}'")
            internal, switching, leakage, total = (number(value, where) for value in fields[2:])
            if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
                raise ReportError(f"{where}: power parts do not add up to {total}")
            power = total
        else:
            raise ReportError(f"{where}: cannot parse '{line}'")

    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    if power is None:
        raise ReportError(f"no power at the {POWER_CORNER} corner")

    worst = {}
    for check in CHECKS:
        candidates = [(value, corner, endpoint) for corner in CORNERS
                      for value, endpoint in slacks[(corner, check)]]
        worst[check] = min(candidates)
    return worst, power


def route_violations(metrics_text, drc_text):
    """Violations left by detailed routing, from its metrics, checked against its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"route metrics have no {key}")
    count = metrics[key]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{key} is not a count: {count!r}")
    if count == 0 and drc_text.strip():
        raise ReportError("route metrics give no violation but the DRC report lists some")
    if count > 0 and not drc_text.strip():
        raise ReportError(f"route metrics give {count} violations but the DRC report is empty")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--timing", required=True)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--route-drc", required=True)
    args = parser.parse_args(argv)

    try:
        worst, power = parse_sta(read_text(args.timing))
        violations = route_violations(read_text(args.route_metrics), read_text(args.route_drc))
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    for check in CHECKS:
        value, corner, endpoint = worst[check]
        print(f"worst {check} at the {corner} corner, endpoint {endpoint}", file=sys.stderr)
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    print(f"route_violations = {violations}")
    print(f"logic_power_uw = {power * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
