# Tests of the flow bench's report reading

import shutil
from pathlib import Path

import pytest

from benches import flow
from benches.flow import FlowError, encoder_power_mw, figures

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
TRIAD = CASES / "encoder_flow_triad.spice"


def flow_folder(root, slow="encoder_flow_slow.rpt", fast="encoder_flow_fast.rpt", drc=None,
                log="encoder_flow_route.log"):
    """A build/flow folder holding the given case files where the flow writes its reports."""
    reports = root / "reports" / flow.ORFS_PATH
    logs = root / "logs" / flow.ORFS_PATH
    results = root / "results" / flow.ORFS_PATH
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    for case, target in ((slow, root / "encoder_slow.rpt"), (fast, root / "encoder_fast.rpt"),
                         ("encoder_flow_typ.rpt", root / "encoder_typ.rpt"), (log, logs / "5_2_route.log"),
                         ("encoder_flow_power.csv", root / "encoder_power.csv"),
                         ("encoder_flow_final.v", results / "6_final.v")):
        if case:
            shutil.copy(CASES / case, target)
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    return root


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_clean_route_gives_slow_setup_and_fast_hold(tmp_path):
    found = figures(flow_folder(tmp_path), TRIAD)
    assert found["setup_slack_ns"] == pytest.approx(0.0365)
    assert found["hold_slack_ns"] == pytest.approx(0.0692)
    assert found["recovery_slack_ns"] == pytest.approx(0.5341)
    assert found["removal_slack_ns"] == pytest.approx(0.2907)
    assert found["violations"] == 0
    assert (found["cells"], found["area_um2"]) == (156, pytest.approx(2464.0))


def test_corners_are_taken_by_name_not_by_worst(tmp_path):
    with pytest.raises(FlowError, match="0.1577 ns with the slow Liberty"):
        figures(flow_folder(tmp_path, slow="encoder_flow_fast.rpt", fast="encoder_flow_slow.rpt"), TRIAD)
    folder = flow_folder(tmp_path / "swapped", slow="encoder_flow_fast.rpt", fast="encoder_flow_slow.rpt")
    assert flow.timed_slacks(folder / "encoder_slow.rpt", "slot_clk") == pytest.approx((0.5793, 0.0692))


def test_other_groups_leave_the_clock_group_alone_in_either_order(tmp_path):
    folder = flow_folder(tmp_path)
    report = folder / "encoder_slow.rpt"
    edit(report, "group asynchronous setup 0.5341", "group asynchronous setup 0.0101")
    assert figures(folder, TRIAD)["setup_slack_ns"] == pytest.approx(0.0365)
    edit(report, "group asynchronous setup 0.0101", "group asynchronous setup 1.9990")
    assert figures(folder, TRIAD)["setup_slack_ns"] == pytest.approx(0.0365)


def test_a_clock_on_no_port_fails(tmp_path):
    # flow/report.tcl on the routed encoder with slot_clk made a virtual clock: every flop is unconstrained
    with pytest.raises(FlowError, match="27 unconstrained endpoints"):
        figures(flow_folder(tmp_path, slow="encoder_flow_unconstrained.rpt"), TRIAD)


def test_a_report_without_the_clock_group_fails(tmp_path):
    folder = flow_folder(tmp_path)
    edit(folder / "encoder_slow.rpt", "group slot_clk setup 0.0365 hold 0.2319\n", "")
    with pytest.raises(FlowError, match="no slack for the slot_clk group"):
        figures(folder, TRIAD)


def test_unconstrained_endpoints_fail_even_with_a_slack(tmp_path):
    folder = flow_folder(tmp_path)
    edit(folder / "encoder_fast.rpt", "unconstrained endpoints 0", "unconstrained endpoints 3")
    with pytest.raises(FlowError, match="3 unconstrained endpoints"):
        figures(folder, TRIAD)


def test_a_slack_of_a_period_or_more_fails(tmp_path):
    with pytest.raises(FlowError, match="setup slack of 2.412 ns is not below the 2.0 ns period"):
        figures(flow_folder(tmp_path, slow="encoder_flow_slack_period.rpt"), TRIAD)
    folder = flow_folder(tmp_path / "exact")
    report = folder / "encoder_slow.rpt"
    edit(report, "group slot_clk setup 0.0365", "group slot_clk setup 2.0000")
    with pytest.raises(FlowError, match="setup slack of 2.0 ns is not below the 2.0 ns period"):
        figures(folder, TRIAD)
    edit(report, "group slot_clk setup 2.0000", "group slot_clk setup inf")
    with pytest.raises(FlowError, match="setup slack of inf"):
        figures(folder, TRIAD)


def test_an_infinite_hold_fails(tmp_path):
    folder = flow_folder(tmp_path)
    edit(folder / "encoder_fast.rpt", "hold 0.0692", "hold 1e+30")
    with pytest.raises(FlowError, match="hold slack of 1e\\+30"):
        figures(folder, TRIAD)


def test_a_group_without_a_hold_path_fails(tmp_path):
    folder = flow_folder(tmp_path)
    edit(folder / "encoder_fast.rpt", "group slot_clk setup 0.5793 hold 0.0692", "group slot_clk setup 0.5793 hold none")
    with pytest.raises(FlowError, match="slot_clk group has no hold path"):
        figures(folder, TRIAD)


def test_garbled_slack_fails(tmp_path):
    folder = flow_folder(tmp_path)
    edit(folder / "encoder_fast.rpt", "hold 0.0692", "hold 0.0b92")
    with pytest.raises(FlowError, match="garbled"):
        figures(folder, TRIAD)


def test_report_without_its_period_fails(tmp_path):
    folder = flow_folder(tmp_path)
    edit(folder / "encoder_slow.rpt", "period ns 2.0000\n", "")
    with pytest.raises(FlowError, match="period ns"):
        figures(folder, TRIAD)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="encoder_slow.rpt"):
        figures(flow_folder(tmp_path, slow=None), TRIAD)


def test_outputs_must_end_in_the_macro_buffers(tmp_path):
    folder = flow_folder(tmp_path)
    netlist = folder / "results" / flow.ORFS_PATH / "6_final.v"
    edit(netlist, "sg13g2_buf_2 output13", "sg13g2_buf_4 output13")
    with pytest.raises(FlowError, match=r"output pwm\[1\] is driven by \['sg13g2_buf_4'\]"):
        figures(folder, TRIAD)
    edit(netlist, "sg13g2_buf_4 output13 (.A(net12),\n    .X(pwm[1]));\n", "")
    with pytest.raises(FlowError, match=r"output pwm\[1\] is driven by None"):
        figures(folder, TRIAD)


def test_a_macro_without_buffers_fails(tmp_path):
    triad = tmp_path / "triad.spice"
    triad.write_text(TRIAD.read_text().replace("xbuf_", "xother_"))
    with pytest.raises(FlowError, match="no encoder output buffers"):
        figures(flow_folder(tmp_path / "flow"), triad)


def test_cosim_arrivals_must_match_the_routed_ones(tmp_path):
    triad = tmp_path / "triad.spice"
    triad.write_text(TRIAD.read_text().replace("encoder_arrival_typ=0.236n", "encoder_arrival_typ=0.226n"))
    with pytest.raises(FlowError, match="0.2356 ns with the typ Liberty, while .* takes 0.2260 ns"):
        figures(flow_folder(tmp_path / "flow"), triad)
    triad.write_text(TRIAD.read_text().replace("encoder_arrival_fast=0.151n", "encoder_arrival_fast=0.157n"))
    with pytest.raises(FlowError, match="fast Liberty"):
        figures(flow_folder(tmp_path / "other"), triad)


def test_arrivals_take_the_latest_pwm_at_slow_and_the_earliest_at_fast(tmp_path):
    found = figures(flow_folder(tmp_path), TRIAD)
    assert found["arrival_slow_ns"] == pytest.approx(0.3713)
    assert found["arrival_typ_ns"] == pytest.approx(0.2356)
    assert found["arrival_fast_ns"] == pytest.approx(0.1506)


def test_a_missing_arrival_fails(tmp_path):
    folder = flow_folder(tmp_path)
    edit(folder / "encoder_typ.rpt", "arrival pwm[2] fall ns 0.2223\n", "")
    with pytest.raises(FlowError, match=r"no arrival at the buffer of pwm\[2\]"):
        figures(folder, TRIAD)


def test_route_and_antenna_violations_add_up(tmp_path):
    found = figures(flow_folder(tmp_path, drc="encoder_flow_drc_dirty.rpt", log="encoder_flow_route_dirty.log"),
                    TRIAD)
    assert (found["drc"], found["antennas"], found["violations"]) == (1, 2, 3)


def test_report_and_log_that_disagree_fail(tmp_path):
    with pytest.raises(FlowError, match="disagree"):
        figures(flow_folder(tmp_path, drc="encoder_flow_drc_dirty.rpt"), TRIAD)


def test_log_without_router_count_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "logs" / flow.ORFS_PATH / "5_2_route.log").write_text("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(FlowError, match="no violation count"):
        figures(folder, TRIAD)


def test_main_prints_figures_or_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "FLOW", flow_folder(tmp_path / "clean"))
    monkeypatch.setattr(flow, "TRIAD", TRIAD)
    assert flow.main() == 0
    output = capsys.readouterr().out
    assert "setup_slack_ns = 0.0365\n" in output and "hold_slack_ns = 0.0692\n" in output
    assert "violations = 0\n" in output
    monkeypatch.setattr(flow, "FLOW", flow_folder(tmp_path / "broken", fast=None))
    assert flow.main() == 1
    assert "=" not in capsys.readouterr().out.replace("flow bench", "")


def test_power_for_each_process(tmp_path):
    folder = flow_folder(tmp_path)
    assert encoder_power_mw("tt", folder) == pytest.approx(1.257925)
    assert encoder_power_mw("ss", folder) == pytest.approx(1.025342)
    assert encoder_power_mw("ff", folder) == pytest.approx(1.559887)


def test_power_of_a_missing_corner_or_file_fails(tmp_path):
    folder = flow_folder(tmp_path)
    with pytest.raises(FlowError, match="process 'sf'"):
        encoder_power_mw("sf", folder)
    table = folder / "encoder_power.csv"
    table.write_text("\n".join(line for line in table.read_text().splitlines() if not line.startswith("fast")))
    with pytest.raises(FlowError, match="found 0"):
        encoder_power_mw("ff", folder)
    table.unlink()
    with pytest.raises(FlowError, match="cannot read"):
        encoder_power_mw("tt", folder)


def test_garbled_power_fails(tmp_path):
    folder = flow_folder(tmp_path)
    table = folder / "encoder_power.csv"
    table.write_text(table.read_text().replace("1.025342", "1.02x"))
    with pytest.raises(FlowError, match="garbled"):
        encoder_power_mw("ss", folder)
