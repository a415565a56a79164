"""Tests of the output stage loop-resistance calculation."""

import csv
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import wiring  # noqa: E402

FIELDS = ["path", "way", "side", "column", "element", "fraction", "layer", "kind", "a", "b", "c", "d"]


def row(path="vpa", way=0, side="p", fraction=1.0, layer="TopMetal1", kind="sheet", a="", b="", c="", d=""):
    return {"path": path, "way": str(way), "side": side, "column": "0", "element": "test",
            "fraction": str(fraction), "layer": layer, "kind": kind, "a": str(a), "b": str(b), "c": str(c), "d": str(d)}


def write(tmp_path, rows):
    path = tmp_path / "wiring.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return str(path)


def full_way(way, ohm_per_path):
    """Every path of a way on both sides as one TopMetal2 strap of the given resistance."""
    squares = ohm_per_path / wiring.SHEET["TopMetal2"]
    return [row(path=p, way=way, side=s, layer="TopMetal2", a=squares * 10, b=10)
            for p in wiring.PATHS for s in "pn"]


def test_strap_of_known_squares():
    print("checking a 100 x 10 um TopMetal1 strap")
    ohm, _ = wiring.element(row(a=100, b=10))
    assert ohm == pytest.approx(10 * 0.018)


def test_via_array_in_parallel():
    print("checking 4 TopVia2 cuts in parallel")
    ohm, use = wiring.element(row(layer="TopVia2", kind="cuts", a=4, fraction=0.5))
    assert ohm == pytest.approx(1.1 / 4)
    assert use == pytest.approx(50 / 4 / 10.0)


def test_warm_strap_and_cuts():
    print("checking a strap and a via array at 85 C")
    ohm, _ = wiring.element(row(layer="TopMetal2", a=100, b=10), temp=85)
    assert ohm == pytest.approx(10 * 0.011 * (1 + 3800e-6 * 58))
    ohm, _ = wiring.element(row(layer="TopVia2", kind="cuts", a=4), temp=85)
    assert ohm == pytest.approx(1.1 / 4 * (1 + 3500e-6 * 58))
    cold, _ = wiring.element(row(layer="Metal1", a=10, b=1), temp=-40)
    assert cold == pytest.approx(10 * 0.110 * (1 - 3400e-6 * 67))


def test_fraction_weights_power():
    print("checking that half the current counts a quarter")
    resistance, _ = wiring.paths([row(a=100, b=10, fraction=0.5)])
    assert resistance[("vpa", 0, "p")] == pytest.approx(0.25 * 0.18)


def test_spread_drained_at_end_and_centre():
    print("checking an evenly fed strap")
    assert wiring.spread_squares(0, 30, 0, 3) == pytest.approx(30 / 3 / 3)
    assert wiring.spread_squares(0, 30, 30, 3) == pytest.approx(30 / 3 / 3)
    assert wiring.spread_squares(0, 30, 15, 3) == pytest.approx(30 / 12 / 3)
    # drained 10 um beyond the feed: the whole current crosses the extra strap
    assert wiring.spread_squares(0, 30, 40, 3) == pytest.approx((30 / 3 + 10) / 3)
    assert wiring.spread_peak(0, 30, 10) == pytest.approx(20 / 30)


def test_loop_adds_both_output_branches():
    print("checking the loop sum of one way")
    rows = []
    for path, ohm in (("vpa", 0.1), ("out_pmos", 0.2), ("out_nmos", 0.4), ("vss", 0.3)):
        squares = ohm / wiring.SHEET["TopMetal2"]
        rows += [row(path=path, side=s, layer="TopMetal2", a=squares, b=1) for s in "pn"]
    table = wiring.loops(wiring.paths(rows)[0])
    assert table[0]["out"] == pytest.approx(0.3)
    assert table[0]["loop"] == pytest.approx(0.1 + 2 * 0.3 + 0.3)


def test_worst_use_either_order():
    print("checking the worst element use in both orders")
    low = row(layer="TopVia1", kind="cuts", a=100)
    high = row(layer="TopVia1", kind="cuts", a=10)
    for rows in ([low, high], [high, low]):
        _, use = wiring.paths(rows)
        assert use["TopVia1"] == pytest.approx(100 / 10 / 1.4)


def test_spread_between_ways_fails(tmp_path, capsys):
    print("checking that unequal ways fail, in both orders")
    for first, second in ((0.20, 0.21), (0.21, 0.20)):
        source = write(tmp_path, full_way(0, first) + full_way(1, second))
        assert wiring.main(["wiring", source]) == 1
        assert "differ" in capsys.readouterr().out


def test_equal_ways_pass(tmp_path, capsys):
    print("checking that equal ways within 1 ohm pass")
    source = write(tmp_path, full_way(0, 0.2) + full_way(1, 0.2))
    assert wiring.main(["wiring", source]) == 0
    assert "loops within limits" in capsys.readouterr().out


def test_hot_loop_printed(tmp_path, capsys):
    print("checking the 85 C loop beside the room-temperature one")
    source = write(tmp_path, full_way(0, 0.2))
    assert wiring.main(["wiring", source]) == 0
    line = [text for text in capsys.readouterr().out.splitlines() if text.startswith("  0 ")][0]
    assert line.split()[4] == "0.8000"
    assert line.split()[-1] == f"{0.8 * (1 + 3800e-6 * 58):.4f}"


def test_core_parameters_printed(tmp_path, capsys):
    print("checking the core parameter lines, way by way")
    source = write(tmp_path, full_way(0, 0.2) + full_way(1, 0.201))
    wiring.main(["wiring", source])
    out = capsys.readouterr().out
    assert ".param rwire_out0=0.200 rwire_out1=0.201" in out
    assert ".param rwire_vss0=0.200 rwire_vss1=0.201" in out


def test_loop_over_limit_fails(tmp_path):
    print("checking that a 1.2 ohm loop fails")
    source = write(tmp_path, full_way(0, 0.3))
    assert wiring.main(["wiring", source]) == 1


def test_missing_file_fails(tmp_path):
    print("checking a missing summary")
    with pytest.raises(FileNotFoundError):
        wiring.main(["wiring", str(tmp_path / "none.csv")])


def test_empty_summary_fails(tmp_path):
    print("checking an empty summary")
    with pytest.raises(ValueError):
        wiring.read(write(tmp_path, []))


def test_missing_side_fails():
    print("checking a path drawn on one side only")
    rows = [row(path=p, layer="TopMetal2", a=1, b=1) for p in wiring.PATHS]
    with pytest.raises(ValueError):
        wiring.loops(wiring.paths(rows)[0])


def test_garbled_elements_fail():
    print("checking garbled elements")
    with pytest.raises(ValueError):
        wiring.element(row(kind="bogus", a=1, b=1))
    with pytest.raises(ValueError):
        wiring.element(row(layer="Via1", kind="cuts", a=0))
    with pytest.raises(ValueError):
        wiring.element(row(a="x", b=1))
    with pytest.raises(KeyError):
        wiring.element(row(layer="Metal9", a=1, b=1))
