"""Figures of the register's pass through the stock OpenROAD flow, read from its reports."""

import argparse
import json
import math
import pathlib
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DRC_METRIC = "detailedroute__route__drc_errors"


class ReportError(RuntimeError):
    pass


def route_violations(path):
    """Violations left by the detailed router, from the metrics json of the routing step."""
    path = pathlib.Path(path)
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from error
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise ReportError(f"{path}: no {DRC_METRIC}")
    count = metrics[DRC_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{path}: {DRC_METRIC} is {count!r}")
    return count


def corner_slacks(text, name="sta"):
    """(corner, setup slack, hold slack) from one OpenSTA log with a single corner loaded."""
    corners = re.findall(r"(?m)^corner (\S+)\s*$", text)
    setup = re.findall(rf"(?m)^worst slack max ({NUMBER})\s*$", text)
    hold = re.findall(rf"(?m)^worst slack min ({NUMBER})\s*$", text)
    if len(corners) != 1 or len(setup) != 1 or len(hold) != 1:
        raise ReportError(f"{name}: expected one corner line and one setup and one hold slack, "
                          f"found {len(corners)}, {len(setup)} and {len(hold)}")
    slacks = float(setup[0]), float(hold[0])
    if not all(math.isfinite(slack) for slack in slacks):
        raise ReportError(f"{name}: slack is not a finite number")
    return corners[0], *slacks


def worst_slacks(paths):
    """Worst setup and hold slack over the logs of every corner, in ns."""
    if not paths:
        raise ReportError("no timing report")
    found = {}
    for path in map(pathlib.Path, paths):
        try:
            text = path.read_text()
        except OSError as error:
            raise ReportError(f"{path}: {error}") from error
        corner, setup, hold = corner_slacks(text, str(path))
        if corner in found:
            raise ReportError(f"{path}: corner {corner} reported twice")
        found[corner] = setup, hold
    return min(setup for setup, _ in found.values()), min(hold for _, hold in found.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("route_json", help="metrics json of the detailed routing step (5_2_route.json)")
    parser.add_argument("sta_logs", nargs="+", help="OpenSTA log of each corner")
    args = parser.parse_args(argv)
    try:
        violations = route_violations(args.route_json)
        setup, hold = worst_slacks(args.sta_logs)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
