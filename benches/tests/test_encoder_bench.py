# Tests of the encoder bench's log parsing and its runs in Icarus

from pathlib import Path

import pytest

from benches import encoder
from benches.encoder import BenchError, parse_summary

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"


def read_case(name):
    return (CASES / name).read_text()


def test_passing_log_gives_its_counts():
    counts = parse_summary("encoder_tb", read_case("encoder_tb_pass.log"))
    assert counts == {"checks": 777, "failures": 0, "unknowns": 0}


def test_failing_logs_keep_failures_and_unknowns_apart():
    assert parse_summary("encoder_tb", read_case("encoder_tb_fail.log"))["failures"] == 56
    counts = parse_summary("encoder_reset_tb", read_case("encoder_reset_tb_fail.log"))
    assert counts == {"checks": 2215, "failures": 190, "unknowns": 76}


def test_log_without_summary_fails():
    with pytest.raises(BenchError, match="without its summary"):
        parse_summary("encoder_tb", read_case("encoder_tb_no_summary.log"))


def test_summary_of_the_other_testbench_is_not_taken():
    with pytest.raises(BenchError, match="without its summary"):
        parse_summary("encoder_reset_tb", read_case("encoder_tb_pass.log"))


def test_garbled_count_fails():
    with pytest.raises(BenchError, match="garbled"):
        parse_summary("encoder_tb", read_case("encoder_tb_garbled.log"))


def test_two_summaries_fail():
    log = read_case("encoder_tb_pass.log")
    with pytest.raises(BenchError, match="2 summary lines"):
        parse_summary("encoder_tb", log + log)


def test_bench_on_the_rtl_prints_its_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    print("running both testbenches on rtl/encoder.sv")
    assert encoder.main() == 0
    output = capsys.readouterr().out
    assert "failures = 0\n" in output and "unknowns = 0\n" in output
    assert (tmp_path / "encoder_tb.log").exists() and (tmp_path / "encoder_reset_tb.log").exists()


def test_compile_error_fails_the_bench(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "encoder.sv"
    broken.write_text("module encoder (input logic slot_clk);\n  assign = ;\nendmodule\n")
    monkeypatch.setattr(encoder, "RTL", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert encoder.main() == 1
    captured = capsys.readouterr()
    assert "iverilog exited with" in captured.err
    assert "failures =" not in captured.out
