# Encoder flow bench: figures from the routed encoder's reports

import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build" / "flow"
TRIAD = ROOT / "spice" / "triad.spice"
ORFS_PATH = Path("ihp-sg13g2") / "encoder" / "base"
LIB_CORNERS = {"tt": "typ", "ss": "slow", "ff": "fast"}
CLOCK_GROUP = "slot_clk"
RESET_GROUP = "asynchronous"
PWM = ("pwm[0]", "pwm[1]", "pwm[2]")
ARRIVAL_TOLERANCE_NS = 0.005


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def number(path, text):
    try:
        return float(text)
    except ValueError:
        raise FlowError(f"{path}: garbled value {text!r}") from None


def report_value(path, name):
    """The number on the one line `name X` of a corner report that flow/report.tcl wrote."""
    values = re.findall(rf"^{re.escape(name)} (\S+)\s*$", read_text(path), re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{path}: expected one line '{name}', found {len(values)}")
    return number(path, values[0])


def group_slacks(path):
    """Setup and hold slack of each path group of a corner report, None where the group has no such path."""
    groups = {}
    for name, setup, hold in re.findall(r"^group (.+) setup (\S+) hold (\S+)\s*$", read_text(path), re.MULTILINE):
        if name in groups:
            raise FlowError(f"{path}: group {name} appears twice")
        groups[name] = tuple(None if value == "none" else number(path, value) for value in (setup, hold))
    return groups


def timed_slacks(path, group):
    """Setup and hold slack of one path group, from a report that leaves no endpoint unconstrained.

    A group that no constraint reaches shows no path or a slack as large as the clock period or larger, so either
    fails, as does any unconstrained endpoint.
    """
    unconstrained = report_value(path, "unconstrained endpoints")
    if unconstrained != 0:
        raise FlowError(f"{path}: {unconstrained:g} unconstrained endpoints")
    period = report_value(path, "period ns")
    groups = group_slacks(path)
    if group not in groups:
        raise FlowError(f"{path}: no slack for the {group} group")
    for check, slack in zip(("setup", "hold"), groups[group]):
        if slack is None:
            raise FlowError(f"{path}: the {group} group has no {check} path")
        if not slack < period:
            raise FlowError(f"{path}: {group} {check} slack of {slack} ns is not below the {period} ns period")
    return groups[group]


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


def macro_buffers(path=TRIAD):
    """Kit cell that the macro's netlist drives each encoder output with, by the routed encoder's port name."""
    found = re.findall(r"^xbuf_\w+\s+(\w+)\s+\w+\s+vdd\s+vss\s+(sg13g2_\w+)\s*$", read_text(path), re.MULTILINE)
    if not found:
        raise FlowError(f"{path}: no encoder output buffers")
    return {re.sub(r"(\d+)$", r"[\1]", node): cell for node, cell in found}


def output_drivers(path):
    """Cell that drives each port net of a routed Verilog netlist, by net."""
    drivers = {}
    for cell, body in re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\((.*?)\);", read_text(path), re.MULTILINE | re.DOTALL):
        for net in re.findall(r"\.X\(\s*\\?([^()\s]+)\s*\)", body):
            drivers.setdefault(net, []).append(cell)
    return drivers


def check_output_buffers(netlist, triad=TRIAD):
    """The routed encoder must end in exactly the cells that the macro's netlist drives the gates with."""
    drivers = output_drivers(netlist)
    wanted = macro_buffers(triad)
    for port, cell in wanted.items():
        if drivers.get(port) != [cell]:
            raise FlowError(f"{netlist}: output {port} is driven by {drivers.get(port)}, {triad} has {cell}")
    return wanted


def arrivals(path):
    """Arrival at each output buffer's input after the slot_clk falling edge, by (port, edge), in ns."""
    found = {}
    for port, edge, value in re.findall(r"^arrival (\S+) (rise|fall) ns (\S+)\s*$", read_text(path), re.MULTILINE):
        if value != "none":
            found[(port, edge)] = number(path, value)
    missing = [port for port in PWM for edge in ("rise", "fall") if (port, edge) not in found]
    if missing:
        raise FlowError(f"{path}: no arrival at the buffer of {', '.join(sorted(set(missing)))}")
    return found


def cosim_arrivals(path=TRIAD):
    """The routed arrivals that the co-simulated encoder takes at each Liberty corner, in ns."""
    found = dict(re.findall(r"\bencoder_arrival_(slow|typ|fast)=([0-9.]+)n\b", read_text(path)))
    if sorted(found) != ["fast", "slow", "typ"]:
        raise FlowError(f"{path}: expected encoder_arrival_slow, _typ and _fast in ns")
    return {corner: float(value) for corner, value in found.items()}


def check_arrivals(flow, triad=TRIAD):
    """Latest pwm arrival at the slow and typical Liberty and earliest at the fast one, against spice/triad.spice."""
    routed = {}
    for corner, pick in (("slow", max), ("typ", max), ("fast", min)):
        routed[corner] = pick(value for (port, _), value in arrivals(flow / f"encoder_{corner}.rpt").items()
                              if port in PWM)
    taken = cosim_arrivals(triad)
    for corner, value in routed.items():
        if not math.isclose(value, taken[corner], abs_tol=ARRIVAL_TOLERANCE_NS):
            raise FlowError(f"the routed encoder's outputs arrive at {value:.4f} ns with the {corner} Liberty, "
                            f"while {triad} takes {taken[corner]:.4f} ns")
    return routed


def figures(flow, triad=TRIAD):
    reports = flow / "reports" / ORFS_PATH
    logs = flow / "logs" / ORFS_PATH
    slow, typical, fast = (flow / f"encoder_{corner}.rpt" for corner in ("slow", "typ", "fast"))
    setup, _ = timed_slacks(slow, CLOCK_GROUP)
    timed_slacks(typical, CLOCK_GROUP)
    _, hold = timed_slacks(fast, CLOCK_GROUP)
    recovery, _ = timed_slacks(slow, RESET_GROUP)
    _, removal = timed_slacks(fast, RESET_GROUP)
    drc = route_violations(reports / "5_route_drc.rpt")
    if drc != router_final_count(logs / "5_2_route.log"):
        raise FlowError(f"the router's report and log disagree on its violations ({drc} in the report)")
    antennas = antenna_violations(logs / "5_2_route.log")
    check_output_buffers(flow / "results" / ORFS_PATH / "6_final.v", triad)
    routed = check_arrivals(flow, triad)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "recovery_slack_ns": recovery,
            "removal_slack_ns": removal, "violations": drc + antennas, "drc": drc, "antennas": antennas,
            "cells": report_value(slow, "cells"), "area_um2": report_value(slow, "area um2"),
            **{f"arrival_{corner}_ns": value for corner, value in routed.items()}}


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
    print(f"{found['cells']:g} cells, {found['area_um2']:.1f} um2; outputs end in the buffers of {TRIAD.name}")
    print("pwm arrival at the output buffers: " + ", ".join(
        f"{found[f'arrival_{corner}_ns']:.4f} ns ({corner} Liberty)" for corner in ("slow", "typ", "fast")))
    for name in ("setup_slack_ns", "hold_slack_ns", "recovery_slack_ns", "removal_slack_ns"):
        print(f"{name} = {found[name]:.4f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
