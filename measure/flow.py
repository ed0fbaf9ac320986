import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
RUN = Path("results") / "ihp-sg13g2" / "clockgen" / "base"
LOGS = Path("logs") / "ihp-sg13g2" / "clockgen" / "base"
ROUTE_METRICS = LOGS / "5_2_route.json"
FINAL_METRICS = LOGS / "6_report.json"
ROUTE_KEY = "detailedroute__route__drc_errors"

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def _metrics(text, what):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{what} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise FlowError(f"{what} holds no metrics")
    return data


def route_violations(text):
    """Detailed-route violations from the router's metrics (5_2_route.json)."""
    value = _metrics(text, "the route metrics").get(ROUTE_KEY)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"the route metrics have no count under {ROUTE_KEY}")
    return value


def _one(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"the timing report has {len(found)} lines of {what}, not one")
    return found[0]


def timing_slacks(text):
    """(corner, setup slack, hold slack) in ns from one sign-off timing report."""
    corner = _one(r"^corner (\S+)\s*$", text, "corner")
    if re.search(r"unconstrained endpoint", text):
        raise FlowError(f"the {corner} timing report has unconstrained endpoints")
    if re.search(r"^Error", text, flags=re.MULTILINE):
        raise FlowError(f"the {corner} timing report has an error")
    setup = float(_one(rf"^worst slack max {NUMBER}\s*$", text, "worst setup slack"))
    hold = float(_one(rf"^worst slack min {NUMBER}\s*$", text, "worst hold slack"))
    for value in (setup, hold):
        if not math.isfinite(value) or abs(value) > 1e29:
            raise FlowError(f"the {corner} timing report has no finite slack (no path timed?)")
    return corner, setup, hold


def worst(slacks):
    """Worst setup and hold slack over {corner: (setup, hold)}, every corner present."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError("no timing report for corner " + ", ".join(missing))
    return (min(setup for setup, _ in slacks.values()),
            min(hold for _, hold in slacks.values()))


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def figures(work):
    work = Path(work)
    violations = route_violations(_read(work / ROUTE_METRICS))
    slacks = {}
    for name in CORNERS:
        corner, setup, hold = timing_slacks(_read(work / f"timing_{name}.rpt"))
        if corner != name:
            raise FlowError(f"timing_{name}.rpt is for corner {corner}")
        slacks[corner] = (setup, hold)
    setup, hold = worst(slacks)
    return {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


def summary(work):
    work = Path(work)
    final = _metrics(_read(work / FINAL_METRICS), "the final metrics")
    lines = []
    for key, label in (("finish__design__instance__count__stdcell", "cells (no fill)"),
                       ("finish__design__instance__area__stdcell", "cell area um2"),
                       ("finish__design__die__area", "die area um2")):
        if key not in final:
            raise FlowError(f"the final metrics have no {key}")
        lines.append(f"{label}: {final[key]}")
    lines.append("flow run: " + _read(work / "flow_time.txt").strip().replace("=", ":"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.flow")
    parser.add_argument("work", help="the flow's work folder (build/flow/clockgen)")
    parser.add_argument("--summary", action="store_true", help="cells, area and run time instead")
    args = parser.parse_args(argv)
    try:
        if args.summary:
            print("\n".join(summary(args.work)))
            return 0
        values = figures(args.work)
    except FlowError as error:
        print(f"measure.flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
