#!/usr/bin/env python3
import json
import math
import re
import sys
from pathlib import Path

RUN = Path("ihp-sg13g2/medboost_ctrl/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# the flow's metrics carry more digits than its per-corner report's four
AGREE_NS = 1e-3


class ReportError(Exception):
    pass


def _metrics(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        found = json.loads(path.read_text(errors="replace"))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(found, dict):
        raise ReportError(f"{path}: no table of metrics")
    return found


def metric(path, key):
    value = _metrics(path).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: no number under {key}")
    return float(value)


def corner_slacks(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    slacks = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", line.strip())
        if not match:
            if line.strip():
                raise ReportError(f"{path}: unread line {line.strip()!r}")
            continue
        slacks[match[1], match[2]] = float(match[3])
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def drc_count(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return len(re.findall(r"(?m)^\s*violation type:", path.read_text(errors="replace")))


def figures(work):
    logs, reports = Path(work) / "logs" / RUN, Path(work) / "reports" / RUN
    final = logs / "6_report.json"
    worst = {"setup": metric(final, "finish__timing__setup__ws"), "hold": metric(final, "finish__timing__hold__ws")}

    # per-corner report against the flow's worst of both corners
    slacks = corner_slacks(reports / "6_corners.rpt")
    for check in CHECKS:
        least = min(slacks[corner, check] for corner in CORNERS)
        if abs(least - worst[check]) > AGREE_NS:
            raise ReportError(f"worst {check} slack {worst[check]:.4f} ns in {final.name}, but {least:.4f} ns over "
                              f"the corners in 6_corners.rpt")

    # detailed routing: its metric and its own list of violations
    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    listed = drc_count(reports / "5_route_drc.rpt")
    if violations != int(violations) or violations < 0 or listed != violations:
        raise ReportError(f"{violations:g} routing violations in 5_2_route.json, {listed} in 5_route_drc.rpt")

    found = {"setup_slack_ns": worst["setup"], "hold_slack_ns": worst["hold"], "route_violations": int(violations)}
    for corner in CORNERS:
        for check in CHECKS:
            found[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    found["die_area_um2"] = metric(final, "finish__design__die__area")
    found["cell_area_um2"] = metric(final, "finish__design__instance__area__stdcell")
    return found


def main():
    if len(sys.argv) != 2:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        found = figures(sys.argv[1])
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
