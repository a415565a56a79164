# Tests of the finger merge of the extracted output stage

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

HEADER = ".subckt output_stage a b g vpa vss"


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def test_parallel_fingers_become_one_device_in_either_orientation():
    print("merging three fingers, one of them turned")
    lines = merge_fingers.merge([
        HEADER,
        "X0 a g vpa vpa sg13_lv_pmos ad=1p pd=5u as=2p ps=6u w=5u l=0.13u pre_layout=0",
        "X1 vpa g a vpa sg13_lv_pmos ad=3p pd=7u as=4p ps=8u w=5u l=0.13u pre_layout=0",
        "X2 a g vpa vpa sg13_lv_pmos ad=1p pd=5u as=2p ps=6u w=5u l=0.13u pre_layout=0",
        "C0 a vss 1f",
        ".ends output_stage",
    ])
    [device] = devices(lines)
    params = dict(item.split("=") for item in device[6:])
    assert device[1:6] == ["a", "g", "vpa", "vpa", "sg13_lv_pmos"]
    assert float(params["w"]) == pytest.approx(15e-6)
    assert params["ng"] == "3"
    # a is the drain of X0 and X2 and the source of X1
    assert float(params["ad"]) == pytest.approx(1e-12 + 4e-12 + 1e-12)
    assert float(params["as"]) == pytest.approx(2e-12 + 3e-12 + 2e-12)
    assert float(params["pd"]) == pytest.approx(5e-6 + 8e-6 + 5e-6)
    assert params["pre_layout"] == "0"
    assert "C0 a vss 1f" in lines
    assert lines[-1] == ".ends output_stage"


def test_fingers_that_differ_stay_apart():
    print("keeping fingers of other gates, widths and bulks apart")
    lines = merge_fingers.merge([
        HEADER,
        "X0 a g vss vss sg13_lv_nmos w=4u l=0.13u",
        "X1 a b vss vss sg13_lv_nmos w=4u l=0.13u",
        "X2 a g vss vss sg13_lv_nmos w=3.5u l=0.13u",
        "X3 a g vss vss sg13_lv_pmos w=4u l=0.13u",
        ".ends output_stage",
    ])
    assert len(devices(lines)) == 4


def test_garbled_or_empty_netlists_fail():
    print("rejecting a garbled value, a stray element and a netlist with no devices")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([HEADER, "X0 a g vss vss sg13_lv_nmos w=4x l=0.13u", ".ends"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([HEADER, "X0 a g vss vss sg13_lv_nmos w=4u l=0.13u", "R0 a b 1", ".ends"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([HEADER, "C0 a vss 1f", ".ends"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([HEADER, "X0 a g vss vss sg13_lv_nmos w=4u l=0.13u ng=2", ".ends"])
