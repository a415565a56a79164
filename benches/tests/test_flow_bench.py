# Tests of the flow bench's report reading

import shutil
from pathlib import Path

import pytest

from benches import flow
from benches.flow import FlowError, encoder_power_mw, figures

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"


def flow_folder(root, slow="encoder_flow_slow.rpt", fast="encoder_flow_fast.rpt", drc=None,
                log="encoder_flow_route.log"):
    """A build/flow folder holding the given case files where the flow writes its reports."""
    reports = root / "reports" / flow.ORFS_PATH
    logs = root / "logs" / flow.ORFS_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, target in ((slow, root / "encoder_slow.rpt"), (fast, root / "encoder_fast.rpt"),
                         (log, logs / "5_2_route.log"), ("encoder_flow_power.csv", root / "encoder_power.csv")):
        if case:
            shutil.copy(CASES / case, target)
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    return root


def test_clean_route_gives_slow_setup_and_fast_hold(tmp_path):
    found = figures(flow_folder(tmp_path))
    assert found["setup_slack_ns"] == pytest.approx(0.0602)
    assert found["hold_slack_ns"] == pytest.approx(0.1154)
    assert found["violations"] == 0


def test_corners_are_taken_by_name_not_by_worst(tmp_path):
    found = figures(flow_folder(tmp_path, slow="encoder_flow_fast.rpt", fast="encoder_flow_slow.rpt"))
    assert found["setup_slack_ns"] == pytest.approx(0.4540)
    assert found["hold_slack_ns"] == pytest.approx(0.2421)


def test_route_and_antenna_violations_add_up(tmp_path):
    found = figures(flow_folder(tmp_path, drc="encoder_flow_drc_dirty.rpt", log="encoder_flow_route_dirty.log"))
    assert (found["drc"], found["antennas"], found["violations"]) == (1, 2, 3)


def test_report_and_log_that_disagree_fail(tmp_path):
    with pytest.raises(FlowError, match="disagree"):
        figures(flow_folder(tmp_path, drc="encoder_flow_drc_dirty.rpt"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="encoder_slow.rpt"):
        figures(flow_folder(tmp_path, slow=None))


def test_garbled_slack_fails(tmp_path):
    folder = flow_folder(tmp_path)
    report = folder / "encoder_fast.rpt"
    report.write_text(report.read_text().replace("hold slack ns 0.1154", "hold slack ns 0.1l54"))
    with pytest.raises(FlowError, match="garbled"):
        figures(folder)


def test_report_without_its_slack_line_fails(tmp_path):
    folder = flow_folder(tmp_path)
    report = folder / "encoder_slow.rpt"
    report.write_text(report.read_text().replace("setup slack ns 0.0602\n", ""))
    with pytest.raises(FlowError, match="setup slack ns"):
        figures(folder)


def test_log_without_router_count_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "logs" / flow.ORFS_PATH / "5_2_route.log").write_text("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(FlowError, match="no violation count"):
        figures(folder)


def test_main_prints_figures_or_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "FLOW", flow_folder(tmp_path / "clean"))
    assert flow.main() == 0
    output = capsys.readouterr().out
    assert "setup_slack_ns = 0.0602\n" in output and "violations = 0\n" in output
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
