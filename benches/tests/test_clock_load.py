# The squarer benches' clock load against the gate's own clock-input devices

import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
CLOCKS = {"clk_p", "clk_n", "clk_p_b", "clk_n_b"}


def devices(path, subckt):
    """MOS devices of a subcircuit: name to (drain, gate, source, model, w, l, ng)."""
    text = re.sub(r"\n\+", " ", open(path).read())
    body = re.search(rf"^\.subckt\s+{subckt}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise AssertionError(f"{path} has no subcircuit {subckt}")
    found = {}
    for line in body.group(1).splitlines():
        parts = line.split()
        if not parts or not parts[0].lower().startswith("xm"):
            continue
        params = dict(re.findall(r"(\w+)=(\S+)", line))
        found[parts[0]] = (*parts[1:4], parts[5], params.get("w"), params.get("l"), params.get("ng"))
    return found


def test_clock_load_copies_the_gate_clock_inputs():
    gate_netlist = os.path.join(ROOT, "build", "gate.spice")
    if not os.path.exists(gate_netlist):
        pytest.fail("build/gate.spice is missing; run make netlists first")
    gate = devices(gate_netlist, "gate")
    load = devices(os.path.join(ROOT, "benches", "clock_load.spice"), "clock_load")
    print(f"comparing {len(load)} load devices with the gate")
    clocked = {name for name, device in gate.items() if device[1] in CLOCKS}
    assert clocked, "the gate has no clock-input devices"
    assert clocked <= set(load), f"missing from the load: {sorted(clocked - set(load))}"
    for name, device in load.items():
        assert name in gate, f"{name} is not a device of the gate"
        assert device[3:] == gate[name][3:], f"{name}: {device[3:]} in the load, {gate[name][3:]} in the gate"
        assert device[1] == gate[name][1] or device[1] == "vss", f"{name} has another gate net"


def test_devices_of_a_missing_subckt_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a b\nXM1 a b a a sg13_lv_nmos w=1u l=0.13u ng=1\n.ends\n")
    with pytest.raises(AssertionError):
        devices(path, "gate")
    assert devices(path, "other") == {"XM1": ("a", "b", "a", "sg13_lv_nmos", "1u", "0.13u", "1")}
