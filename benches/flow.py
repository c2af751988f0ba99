"""flow bench: the routed control logic of make flow, slack at slow and fast, and the counters' alignment."""

import json
import math
import os
import re

from puftick_sim import COUNTER_LAG, FLOW, FLOW_DESIGN, LSB, SimError, check_flow, figure, main_guard

CORNERS = ("slow", "fast")
ROUTE_METRIC = "detailedroute__route__drc_errors"


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise SimError(f"unread number {text!r}")
    if not math.isfinite(value):
        raise SimError(f"no timed path gives {text}")
    return value


def read_corner(text):
    """Setup and hold slack (ns) and the alignment delays (ns, earliest and latest) of one corner's report."""
    values = {}
    for key, side in (("setup_slack_ns", "max"), ("hold_slack_ns", "min")):
        found = re.findall(rf"^worst slack {side}\s+(\S+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise SimError(f"{len(found)} lines of worst {side} slack, one expected")
        values[key] = number(found[0])
    for key in ("clock_to_counter_ns", "event_to_capture_ns"):
        found = re.findall(rf"^{key}\s+(\S+)\s+(\S+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise SimError(f"{len(found)} lines of {key}, one expected")
        early, late = number(found[0][0]), number(found[0][1])
        if early > late or early <= 0:
            raise SimError(f"{key} span {early} to {late} is not a delay")
        values[key] = (early, late)
    return values


def read_route(text):
    """Violations left by the detailed router, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise SimError(f"route metrics unread: {error}")
    if ROUTE_METRIC not in metrics:
        raise SimError(f"route metrics lack {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if not isinstance(count, int) or count < 0:
        raise SimError(f"{ROUTE_METRIC} is {count!r}")
    return count


def worst_slack(corners, key):
    return min(values[key] for values in corners.values())


def alignment(corners, design=COUNTER_LAG):
    """Worst distance, in LSB, of the counter change seen from the capture registers from its design value."""
    worst = 0.0
    for values in corners.values():
        counter_early, counter_late = values["clock_to_counter_ns"]
        event_early, event_late = values["event_to_capture_ns"]
        for delta in (counter_late - event_early, counter_early - event_late):
            worst = max(worst, abs(delta * 1e-9 - design) / LSB)
    return worst


def read(path):
    if not os.path.isfile(path):
        raise SimError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


def main(work=FLOW):
    check_flow(os.path.join(work, "results", FLOW_DESIGN))
    reports = os.path.join(work, "reports", FLOW_DESIGN)
    corners = {corner: read_corner(read(os.path.join(reports, f"6_corner_{corner}.rpt"))) for corner in CORNERS}
    figure("route_violations", read_route(read(os.path.join(work, "logs", FLOW_DESIGN, "5_2_route.json"))))
    figure("setup_slack_ns", worst_slack(corners, "setup_slack_ns"))
    figure("hold_slack_ns", worst_slack(corners, "hold_slack_ns"))
    for corner, values in corners.items():
        figure(f"setup_slack_{corner}_ns", values["setup_slack_ns"])
        figure(f"hold_slack_{corner}_ns", values["hold_slack_ns"])
        figure(f"clock_to_counter_{corner}_ns", sum(values["clock_to_counter_ns"]) / 2)
        figure(f"event_to_capture_{corner}_ns", sum(values["event_to_capture_ns"]) / 2)
    figure("alignment_lsb", alignment(corners))


if __name__ == "__main__":
    main_guard(main)
