import argparse
import json
import math
import re
import sys
from pathlib import Path

STAGE = "ihp-sg13g2/readout/base"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}

# Slacks beyond this are the "no constrained path" values of OpenSTA, not a reading.
LARGEST_SLACK_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def count(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: {key} is {value!r}, not a count")
    return value


def slack(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise ReportError(f"{path}: {key} is {value!r}, so no path was timed")
    return float(value)


# CORNERS AND DERATE OF THE FINAL TIMING
def check_corners(log_path):
    text = read_text(log_path)
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+", text, re.MULTILINE):
            raise ReportError(f"{log_path}: the {corner} corner's Liberty was not read")


def check_derate(sdc_path):
    text = read_text(sdc_path)
    for side, factor in DERATE.items():
        found = re.findall(rf"^set_timing_derate -{side} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{sdc_path}: expected one {side} derate, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{sdc_path}: {side} derate {found[0]!r} is not a number") from None
        if abs(value - factor) > 1e-6:
            raise ReportError(f"{sdc_path}: {side} derate is {value}, not {factor}")


def figures(run):
    logs = run / "logs" / STAGE
    results = run / "results" / STAGE

    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    violations = (count(route, "detailedroute__route__drc_errors", route_path)
                  + count(route, "detailedroute__antenna__violating__nets", route_path))

    check_corners(logs / "6_report.log")
    check_derate(results / "6_final.sdc")
    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    setup = slack(final, "finish__timing__setup__ws", final_path)
    hold = slack(final, "finish__timing__hold__ws", final_path)
    return violations, setup, hold


def main():
    parser = argparse.ArgumentParser(description="Routing violations and worst slacks of a finished readout flow.")
    parser.add_argument("run", type=Path, help="the flow's work folder (WORK_HOME)")
    args = parser.parse_args()
    try:
        violations, setup, hold = figures(args.run)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
