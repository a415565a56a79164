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
