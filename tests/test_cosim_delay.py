# Latency of the co-simulated encoder's bridges

import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def clock_to_q_ns(tmp_path, bridge_delay, cosim_delay):
    """Falling clock edge to flop output through adc_bridge, d_cosim (Icarus) and dac_bridge."""
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "cosim_flop.vvp"), str(CASES / "cosim_flop.sv")],
                   check=True)
    deck = (CASES / "cosim_delay.cir").read_text()
    deck = deck.replace(".param bridge_delay=1n cosim_delay=1n",
                        f".param bridge_delay={bridge_delay} cosim_delay={cosim_delay}")
    (tmp_path / "deck.cir").write_text(deck)
    print(f"running the delay deck with bridge delay {bridge_delay} and d_cosim delay {cosim_delay}")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    match = re.search(r"clock_to_q_ns = (\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise AssertionError(f"the delay deck failed:\n{result.stdout}\n{result.stderr}")
    return float(match.group(1))


def test_default_bridge_and_cosim_delays_add_a_slot_clock_period(tmp_path):
    assert clock_to_q_ns(tmp_path, "1n", "1n") == pytest.approx(2.025, abs=0.01)
    assert clock_to_q_ns(tmp_path, "1p", "1p") == pytest.approx(0.027, abs=0.01)


def encoder_edges_ns(tmp_path, release, cosim_delay):
    """First frame and pwm0 rise of the co-simulated encoder at code 18, with rst_n low from time zero."""
    root = CASES.parent.parent
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "encoder_cosim.vvp"), "-s", "encoder_cosim",
                    str(root / "rtl" / "encoder_cosim.sv"), str(root / "rtl" / "encoder.sv")], check=True)
    deck = (CASES / "cosim_encoder.cir").read_text()
    deck = deck.replace(".param release=0.5n cosim_delay=0.4n", f".param release={release} cosim_delay={cosim_delay}")
    (tmp_path / "deck.cir").write_text(deck)
    print(f"running the encoder deck with the release at {release} and d_cosim delay {cosim_delay}")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    try:
        return float(figures["frame_ns"]), float(figures["pwm_ns"]), float(figures["pwm_before_v"])
    except (KeyError, ValueError):
        raise AssertionError(f"the encoder deck failed:\n{result.stdout}\n{result.stderr}") from None


def test_encoder_held_in_reset_from_time_zero_launches_at_the_third_falling_edge(tmp_path):
    frame, pwm, before = encoder_edges_ns(tmp_path, "0.5n", "0.4n")
    assert before == pytest.approx(0.0, abs=0.01)
    assert frame == pytest.approx(5.0 + 0.4 + 0.025, abs=0.02)
    assert pwm == pytest.approx(frame, abs=0.005)


def test_a_release_after_a_falling_edge_launches_a_slot_clock_period_later(tmp_path):
    frame, pwm, before = encoder_edges_ns(tmp_path, "1.5n", "0.2n")
    assert frame == pytest.approx(7.0 + 0.2 + 0.025, abs=0.02)
    assert pwm == pytest.approx(frame, abs=0.005)
