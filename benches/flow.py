#!/usr/bin/env python3
"""Flow bench: the logic through the stock OpenROAD flow on sky130hd (signoff bench flow)."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
DESIGN = "sky130hd/laoquad_ctrl/base"


class FlowError(Exception):
    pass


def corner_slacks(text, corners=CORNERS):
    """Setup and hold slack (ns) of each corner from the corners report, which holds a line
    'corner NAME' followed by OpenSTA's 'worst slack max X' and 'worst slack min X'."""
    found, corner = {}, None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        words = line.split()
        if len(words) == 2 and words[0] == "corner":
            corner = words[1]
            if corner in found:
                raise FlowError(f"corner {corner} reported twice")
            found[corner] = {}
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line)
        if not match or corner is None:
            raise FlowError(f"unread line in the corners report: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"slack is not a number: {line!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"slack is not finite: {line!r}")
        kind = "setup" if match.group(1) == "max" else "hold"
        if kind in found[corner]:
            raise FlowError(f"{kind} slack of {corner} reported twice")
        found[corner][kind] = value
    for corner in corners:
        for kind in ("setup", "hold"):
            if kind not in found.get(corner, {}):
                raise FlowError(f"no {kind} slack for corner {corner} in the corners report")
    extra = set(found) - set(corners)
    if extra:
        raise FlowError(f"unexpected corners in the corners report: {sorted(extra)}")
    return found


def worst(slacks, kind):
    """The least slack of one kind over the corners, with the corner that sets it."""
    corner = min(slacks, key=lambda name: slacks[name][kind])
    return slacks[corner][kind], corner


def route_violations(metrics):
    """Violations left after detailed routing, from the route stage's metrics."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{key} missing from the route metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{key} is not a count: {value!r}")
    return value


def design_figures(metrics):
    """Cell count, area and utilisation from the finish stage's metrics."""
    keys = {"cells": "finish__design__instance__count__stdcell",
            "area_um2": "finish__design__instance__area__stdcell",
            "utilisation_pct": "finish__design__instance__utilization"}
    figures = {}
    for name, key in keys.items():
        if key not in metrics:
            raise FlowError(f"{key} missing from the finish metrics")
        figures[name] = float(metrics[key])
    figures["utilisation_pct"] *= 100
    return figures


def read_json(path):
    if not path.exists():
        raise FlowError(f"missing report {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable report {path}: {error}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--cores", default="2")
    arguments = parser.parse_args()
    work = Path(arguments.work)

    environment = dict(os.environ, FLOW_WORK=str(work), FLOW_CORES=arguments.cores)
    log = Path(os.environ.get("SIGNOFF_DIR") or work.parent) / "flow.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as output:
        done = subprocess.run([str(ROOT / "flow" / "run.sh")], env=environment, stdout=output,
                              stderr=subprocess.STDOUT)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        print(log.read_text()[-3000:], file=sys.stderr)
        raise FlowError(f"flow/run.sh failed with exit {done.returncode}, log in {log}")

    reports, logs = work / "reports" / DESIGN, work / "logs" / DESIGN
    corners_report = reports / "6_corners.rpt"
    if not corners_report.exists():
        raise FlowError(f"missing report {corners_report}")
    slacks = corner_slacks(corners_report.read_text())
    violations = route_violations(read_json(logs / "5_2_route.json"))
    figures = design_figures(read_json(logs / "6_report.json"))

    print(f"route_violations = {violations}")
    for kind in ("setup", "hold"):
        value, corner = worst(slacks, kind)
        print(f"{kind}_slack_ns = {value:.4f}")
        print(f"# worst {kind} at the {corner} corner", file=sys.stderr)
        for name in CORNERS:
            print(f"{kind}_slack_{name}_ns = {slacks[name][kind]:.4f}")
    print(f"cells = {figures['cells']:.0f}")
    print(f"area_um2 = {figures['area_um2']:.1f}")
    print(f"utilisation_pct = {figures['utilisation_pct']:.1f}")
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
