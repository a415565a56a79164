# Encoder flow bench: figures from the routed encoder's reports

import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build" / "flow"
ORFS_PATH = Path("ihp-sg13g2") / "encoder" / "base"
LIB_CORNERS = {"tt": "typ", "ss": "slow", "ff": "fast"}


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def report_value(path, name):
    """The number on the one line `name X` of a corner report that flow/report.tcl wrote."""
    values = re.findall(rf"^{re.escape(name)} (\S+)\s*$", read_text(path), re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{path}: expected one line '{name}', found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise FlowError(f"{path}: garbled value in '{name} {values[0]}'") from None


def route_violations(path):
    """Violations that the detailed router left, from its report (empty when clean)."""
    text = read_text(path)
    count = len(re.findall(r"^violation type:", text, re.MULTILINE))
    if text.strip() and count == 0:
        raise FlowError(f"{path}: no violation entries in a report that is not empty")
    return count


def router_final_count(path):
    """The last violation count that the detailed router printed in its log."""
    counts = re.findall(r"Number of violations = (\d+)\.", read_text(path))
    if not counts:
        raise FlowError(f"{path}: no violation count from the detailed router")
    return int(counts[-1])


def antenna_violations(path):
    """Net violations of the last antenna check in a stage's log."""
    counts = re.findall(r"Found (\d+) net violations\.", read_text(path))
    if not counts:
        raise FlowError(f"{path}: no antenna check result")
    return int(counts[-1])


def figures(flow):
    reports = flow / "reports" / ORFS_PATH
    logs = flow / "logs" / ORFS_PATH
    setup = report_value(flow / "encoder_slow.rpt", "setup slack ns")
    hold = report_value(flow / "encoder_fast.rpt", "hold slack ns")
    drc = route_violations(reports / "5_route_drc.rpt")
    if drc != router_final_count(logs / "5_2_route.log"):
        raise FlowError(f"the router's report and log disagree on its violations ({drc} in the report)")
    antennas = antenna_violations(logs / "5_2_route.log")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": drc + antennas,
            "drc": drc, "antennas": antennas}


def encoder_power_mw(process, flow=None):
    """Encoder power in mW with the Liberty of process tt, ss or ff, from the flow's power table."""
    flow = FLOW if flow is None else Path(flow)
    if process not in LIB_CORNERS:
        raise FlowError(f"no Liberty corner for process {process!r}")
    path = flow / "encoder_power.csv"
    text = read_text(path)
    rows = [row for row in csv.DictReader(text.splitlines()) if row.get("lib_corner") == LIB_CORNERS[process]]
    if len(rows) != 1:
        raise FlowError(f"{path}: expected one row for {LIB_CORNERS[process]}, found {len(rows)}")
    try:
        return float(rows[0]["power_mw"])
    except (TypeError, ValueError):
        raise FlowError(f"{path}: garbled power for {LIB_CORNERS[process]}: {rows[0].get('power_mw')!r}") from None


def main():
    print(f"reading the encoder's flow reports in {FLOW}")
    try:
        found = figures(FLOW)
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    print(f"routing: {found['drc']} DRC violations, {found['antennas']} antenna violations")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
