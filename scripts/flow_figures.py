#!/usr/bin/env python3
"""Slack, route violations, area and power of the routed calibration logic."""

import json
import math
import sys
from pathlib import Path

DESIGN = Path("ihp-sg13g2") / "segcal_cal" / "base"
CORNERS = ("slow", "fast")
POWER_CORNERS = ("typ", "slow", "fast")
POWER_STATES = ("idle", "calibrating")


class FlowError(Exception):
    pass


def metrics(path):
    """The metrics that a stage of the flow wrote."""
    if not path.is_file():
        raise FlowError(f"{path}: missing; the flow has not finished")
    try:
        values = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FlowError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(values, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return values


def number(values, key, path):
    if key not in values:
        raise FlowError(f"{path}: no metric {key}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: metric {key} is not a number ({value!r})")
    return float(value)


def slack(values, check, corner, path):
    # OpenSTA gives a huge slack where no path is constrained
    value = number(values, f"finish__timing__{check}__ws__corner:{corner}", path)
    if abs(value) > 1e6:
        raise FlowError(f"{path}: no constrained {check} path at the {corner} corner")
    return value


def count(values, key, path):
    value = number(values, key, path)
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: metric {key} is not a count ({value})")
    return int(value)


def drc_entries(path):
    """Violations listed in the detailed router's report."""
    if not path.is_file():
        raise FlowError(f"{path}: missing; the detailed router wrote no report")
    text = path.read_text(errors="replace")
    entries = sum(1 for line in text.splitlines() if line.lstrip().startswith("violation type:"))
    if text.strip() and not entries:
        raise FlowError(f"{path}: text without any 'violation type:' line")
    return entries


def power_uw(path):
    """Total power in uW from report_power's JSON."""
    if not path.is_file():
        raise FlowError(f"{path}: missing; the power reports were not written")
    try:
        groups = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FlowError(f"{path}: not readable as JSON ({error})") from None
    total = groups.get("Total") if isinstance(groups, dict) else None
    if not isinstance(total, dict):
        raise FlowError(f"{path}: no Total group of report_power")
    parts = {key: number(total, key, path) for key in ("internal", "switching", "leakage", "total")}
    if any(value < 0 for value in parts.values()):
        raise FlowError(f"{path}: negative power in the Total group")

    # Check the sum, allowing for the report's three digits
    summed = parts["internal"] + parts["switching"] + parts["leakage"]
    if abs(summed - parts["total"]) > 0.02 * parts["total"] + 1e-12:
        raise FlowError(f"{path}: Total {parts['total']:.3e} W is not the sum of its parts ({summed:.3e} W)")
    return parts["total"] * 1e6


def read_power(work):
    """Idle and calibrating power at each Liberty corner, typical first."""
    found = {}
    for state in POWER_STATES:
        for corner in POWER_CORNERS:
            name = f"{state}_power_uw" if corner == "typ" else f"{state}_power_{corner}_uw"
            found[name] = power_uw(work / "reports" / DESIGN / f"power_{state}_{corner}.json")
    return found


def read(work):
    """{name: value} of the figures from the flow's folder."""
    report = work / "logs" / DESIGN / "6_report.json"
    route = work / "logs" / DESIGN / "5_2_route.json"
    drc = work / "reports" / DESIGN / "5_route_drc.rpt"

    # Take the worse corner of each check
    final = metrics(report)
    corners = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            corners[f"{check}_slack_{corner}_ns"] = slack(final, check, corner, report)
    found = {f"{check}_slack_ns": min(corners[f"{check}_slack_{corner}_ns"] for corner in CORNERS) for check in ("setup", "hold")}

    # Compare the router's count with its report
    violations = count(metrics(route), "detailedroute__route__drc_errors", route)
    listed = drc_entries(drc)
    if listed != violations:
        raise FlowError(f"{drc}: lists {listed} violations where the router counted {violations}")
    found["route_violations"] = violations

    found["area_um2"] = number(final, "finish__design__instance__area__stdcell", report)
    found["cells"] = count(final, "finish__design__instance__count__stdcell", report)
    found.update(corners)
    found.update(read_power(work))
    return found


def main(argv):
    work = Path(argv[1]) if len(argv) > 1 else Path("build/flow")
    print(f"reading the flow's reports in {work}", file=sys.stderr)
    try:
        found = read(work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
