# Tests of the model bench's readings and the loop-resistance states

import cmath
import math
import subprocess

import numpy as np
import pytest

from benches import model, trim
from benches.measure import MeasureError
from benches.tests.test_post import FIRST_FRAME, LATENCY, PERIOD, SUPPLY, synthetic_run
from model import coding

OMEGA = 2 * math.pi * trim.FREQUENCY
LEVEL_VOLTS = {6: (0.60, 0.4), 12: (1.19, 0.5), 18: (1.77, 0.6)}


def test_a_reading_is_turned_to_time_zero():
    print("a cosine of 0.6 V at +40 deg, read from 18.9 ns")
    time = np.arange(0, 25e-9, 1e-12)
    values = 0.6 * np.cos(OMEGA * time + math.radians(40))
    start = 18.9e-9
    phasor = trim.absolute(trim.measure.fundamental(time, values, trim.FREQUENCY, start, 4), start)
    assert abs(phasor) == pytest.approx(0.6, rel=1e-4)
    assert math.degrees(cmath.phase(phasor)) == pytest.approx(40, abs=0.05)


def level_run(levels=(6, 6, 12, 12, 18, 18), drop=None):
    """Synthetic frames at l = 6, 12 and 18 with a known load phasor at each level."""
    time, vectors = synthetic_run(codes=list(levels), drop=drop)
    output = np.zeros_like(time)
    frame = coding.SLOTS * coding.CYCLES_PER_SLOT * PERIOD
    for index, level in enumerate(levels):
        amplitude, phase = LEVEL_VOLTS[level]
        begin = FIRST_FRAME + LATENCY - PERIOD / 4 + index * frame
        inside = (time >= begin) & (time < begin + frame)
        output[inside] = amplitude * np.cos(OMEGA * time[inside] + phase)
    vectors["v(lp)"] = output / 2
    vectors["v(ln)"] = -output / 2
    return time, vectors


def test_levels_are_read_with_their_phase_over_six_slots(capsys):
    readings = model.level_readings(*level_run(), SUPPLY, SUPPLY)
    for level, (amplitude, phase) in LEVEL_VOLTS.items():
        assert abs(readings[level]) == pytest.approx(amplitude, rel=1e-3)
        assert cmath.phase(readings[level]) == pytest.approx(phase, abs=1e-3)
    assert "8.00 ns after its first frame" in capsys.readouterr().out


def test_a_way_missing_from_a_read_slot_fails():
    # way 2 drives slot 5 of the l = 6 frames alone; drop its second cycle in the first
    with pytest.raises(MeasureError, match="way 2"):
        model.level_readings(*level_run(drop=(0, 2, 21)), SUPPLY, SUPPLY)


def test_a_level_held_for_one_frame_fails():
    with pytest.raises(MeasureError, match="l = 6 does not last"):
        model.level_readings(*level_run((6, 12, 12, 18, 18)), SUPPLY, SUPPLY)


def test_a_run_without_a_level_fails():
    with pytest.raises(MeasureError, match="l = 18"):
        model.level_readings(*level_run((6, 6, 12, 12)), SUPPLY, SUPPLY)


def test_cells_are_listed_with_their_notes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells\n* output_stage, extracted by the project\n.subckt output_stage a b\n.ends\n"
                       "* squarer\n.subckt squarer a b\n.ends\n")
    assert model.cells(netlist) == ["output_stage (extracted by the project)", "squarer"]
    with pytest.raises(MeasureError):
        model.cells(tmp_path / "missing.spice")


def loop_states(active, parked, vpa=1.2, load=trim.LOOP_LOAD_OHM, reversed_way=None):
    """Node voltages of the loop deck's states for known resistances, in wrdata's layout.

    The bridge of `reversed_way` drives its outputs the other way round.
    """
    rows = []
    for state in range(trim.LOOP_STATES):
        sign = 1 if state % 2 == 0 else -1
        row = []
        for way in range(coding.WAYS):
            if state // 2 == way:
                current = sign * vpa / (active[way] + load)
                across = sign * (vpa - abs(current) * active[way])
            else:
                drive = sign * vpa
                current = -drive / (parked[way] + load)
                across = parked[way] * drive / (parked[way] + load)
            if way == reversed_way and state // 2 == way:
                current, across = -current, -across
            low = 0.01 * (way + 1)
            row += [state, low + across, state, low, state, low + across - current * load]
        rows.append(" ".join(f"{value:.12e}" for value in row))
    return "\n".join(rows) + "\n"


@pytest.mark.parametrize("active, parked", [([4.6, 4.8, 4.5], [2.6, 2.5, 2.7]), ([4.5, 4.8, 4.6], [2.7, 2.5, 2.6])])
def test_loop_resistances_are_read_per_way_in_either_order(tmp_path, active, parked):
    path = tmp_path / "loops.txt"
    path.write_text(loop_states(active, parked))
    read_active, read_parked = trim.loop_ohms(path, 1.2)
    assert read_active == pytest.approx(active, rel=1e-9)
    assert read_parked == pytest.approx(parked, rel=1e-9)


def test_a_way_wired_the_other_way_round_reads_the_same_resistances(tmp_path):
    path = tmp_path / "loops.txt"
    path.write_text(loop_states([4.6, 4.8, 4.5], [2.6, 2.5, 2.7], reversed_way=1))
    read_active, read_parked = trim.loop_ohms(path, 1.2)
    assert read_active == pytest.approx([4.6, 4.8, 4.5], rel=1e-9)
    assert read_parked == pytest.approx([2.6, 2.5, 2.7], rel=1e-9)


def test_garbled_or_short_loop_states_fail(tmp_path):
    text = loop_states([4.6] * 3, [2.6] * 3)
    path = tmp_path / "loops.txt"
    for broken in ("\n".join(text.splitlines()[:-1]) + "\n", text.replace("e", "x", 1), ""):
        path.write_text(broken)
        with pytest.raises(MeasureError):
            trim.loop_ohms(path, 1.2)
    # a supply well under the one simulated makes an active resistance negative
    path.write_text(text)
    with pytest.raises(MeasureError, match="not positive"):
        trim.loop_ohms(path, 0.5)


def test_the_loop_deck_sets_each_way_at_its_own_code_and_a_parked_way_as_the_gate_does(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = trim.loop_deck([5, 4, 3]).splitlines()
    lines = {line.split()[0]: line for line in deck[1:] if line.split()}
    # active at its code in states 0 and 1, and every P-output segment enabled while parked (states 2 to 5)
    assert lines["be0p0"].split(" v = ")[1] == " + ".join(f"(abs(v(sel) - {state}) < 0.5 ? {{vdd}} : 0)"
                                                          for state in range(6))
    assert lines["be0n1"].endswith("v = 0")
    assert lines["be1p2"].startswith("be1p2 e1p2 0 v = (abs(v(sel) - 2) < 0.5 ? {vdd}")
    assert lines["be2n1"].startswith("be2n1 e2n1 0 v = (abs(v(sel) - 4) < 0.5 ? {vdd}")
    assert lines["be2p2"].split(" v = ")[1] == "0 + " + " + ".join(f"(abs(v(sel) - {state}) < 0.5 ? {{vdd}} : 0)"
                                                                  for state in range(4))
    assert lines["be2n2"].endswith("v = 0")
    for way in range(coding.WAYS):
        for name in (f"rwire_out{way}_p", f"rwire_out{way}_n", f"rwire_vpa{way}", f"rwire_vss{way}"):
            assert name in lines
    assert "xout" in lines


def test_a_core_without_a_wiring_resistor_fails(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text("\n".join(line for line in (trim.ROOT / "spice" / "core.spice").read_text().splitlines()
                              if not line.startswith("rwire_vss1")))
    with pytest.raises(MeasureError, match="way 1"):
        trim.core_lines(core)


def test_a_failed_or_silent_simulation_fails(tmp_path):
    with pytest.raises(MeasureError, match="ngspice failed on levels"):
        trim.finish(subprocess.Popen(["false"]), "levels", tmp_path / "levels.raw")
    with pytest.raises(MeasureError, match="ngspice failed on alone"):
        trim.finish(subprocess.Popen(["true"]), "alone", tmp_path / "pass.raw")


def test_the_bench_exits_non_zero_outside_a_signoff_run(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "error_db" not in capsys.readouterr().out


def trapezoids(time, edges, rise=20e-12):
    """Half-cycle pulses of the supply with linear edges, one starting at each of `edges`."""
    values = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / rise, 0, 1)
        down = np.clip((time - edge - PERIOD / 2) / rise, 0, 1)
        values += SUPPLY * (up - down)
    return values


def states_run(delay_s, supply_of, codes=(15, 15), drop=None):
    """Frames of `codes` whose bridges switch `delay_s[n]` late in slots with n ways driving, on a core supply of
    `supply_of(n)` volts, with 20 ps edges on a 1 ps grid.

    With `drop` = (ohms, amplitude, phase), every way carries that primary current in slots with three ways
    driving, and its bridge voltage sags by the current through `ohms` there, as a loaded bridge's does.
    """
    time, vectors = synthetic_run(codes=list(codes))
    fine = np.arange(time[0], time[-1], 1e-12)
    vectors = {name: np.interp(fine, time, values) for name, values in vectors.items()}
    time = fine
    frame_cycles = coding.SLOTS * coding.CYCLES_PER_SLOT
    vpa = np.full_like(time, supply_of(0))
    edges = {(way, side): [] for way in range(coding.WAYS) for side in "pn"}
    for index, code in enumerate(codes):
        start = FIRST_FRAME + LATENCY + index * frame_cycles * PERIOD
        for cycle in range(frame_cycles):
            slot = cycle // coding.CYCLES_PER_SLOT
            active = [way for way in range(coding.WAYS) if coding.way_on(code, way, slot)]
            begin = start + cycle * PERIOD
            vpa[(time >= begin) & (time < begin + PERIOD)] = supply_of(len(active))
            for way in active:
                edge = begin + delay_s.get(len(active), 0.0)
                edges[way, "p"].append(edge)
                edges[way, "n"].append(edge + PERIOD / 2)
    for (way, side), times in edges.items():
        vectors[f"v(out{way}_{side})"] = trapezoids(time, times)
    for way in range(coding.WAYS):
        vectors[f"i(l.xbalun.xt{way}.lpri)"] = np.zeros_like(time)
    if drop is not None:
        ohms, amplitude, phase = drop
        current = amplitude * np.cos(OMEGA * time + phase)
        for index, code in enumerate(codes):
            start = FIRST_FRAME + LATENCY + index * frame_cycles * PERIOD
            for slot in range(coding.SLOTS):
                if sum(coding.way_on(code, way, slot) for way in range(coding.WAYS)) != 3:
                    continue
                begin = start + slot * coding.CYCLES_PER_SLOT * PERIOD
                inside = (time >= begin) & (time < begin + coding.CYCLES_PER_SLOT * PERIOD)
                for way in range(coding.WAYS):
                    vectors[f"i(l.xbalun.xt{way}.lpri)"][inside] = current[inside]
                    vectors[f"v(out{way}_p)"][inside] -= current[inside] * ohms
    vectors["v(vpa)"], vectors["v(vss)"] = vpa, np.zeros_like(time)
    return time, vectors


def test_state_factors_take_the_droop_and_delay_of_each_state(capsys):
    print("l = 15: 4 ps late and 2% low with three ways driving, 2 ps late and 1% low with two")
    delay = {1: 0.0, 2: 2e-12, 3: 4e-12}
    time, vectors = states_run(delay, lambda count: 1.2 * (1 - 0.01 * max(count - 1, 0)))
    # the way alone switches on time, on 1.2 V: the same frames without delay, read over the last three cycles of slot 0 of the second frame, where every way drives
    on_time, on_time_vectors = states_run({}, lambda count: 1.2)
    slot_start = FIRST_FRAME + LATENCY + coding.SLOTS * coding.CYCLES_PER_SLOT * PERIOD
    alone = [(model.bridge(on_time, on_time_vectors, way, slot_start + PERIOD, 3, 4.5)[0], 1.2)
             for way in range(coding.WAYS)]
    factors = model.state_factors(time, vectors, SUPPLY, SUPPLY, alone, [4.5] * 3)
    for way in range(coding.WAYS):
        assert set(factors[way]) == {2, 3}
        for count in (2, 3):
            assert abs(factors[way][count]) == pytest.approx(1 - 0.01 * (count - 1), rel=1e-3)
            turn = math.degrees(cmath.phase(factors[way][count]))
            assert turn == pytest.approx(-360 * trim.FREQUENCY * delay[count], abs=0.05)
    assert "with 3 ways driving" in capsys.readouterr().out


def test_state_factors_take_the_source_behind_the_loop_resistance():
    print("three ways driving carry 80 mA at 40 deg through 4.5 ohm, which the source must not see")
    time, vectors = states_run({}, lambda count: 1.2, drop=(4.5, 0.08, math.radians(40)))
    on_time, on_time_vectors = states_run({}, lambda count: 1.2)
    slot_start = FIRST_FRAME + LATENCY + coding.SLOTS * coding.CYCLES_PER_SLOT * PERIOD
    alone = [(model.bridge(on_time, on_time_vectors, way, slot_start + PERIOD, 3, 4.5)[0], 1.2)
             for way in range(coding.WAYS)]
    for way, factors in enumerate(model.state_factors(time, vectors, SUPPLY, SUPPLY, alone, [4.5] * 3)):
        assert factors[3] == pytest.approx(1.0, abs=2e-4)
    # the same run read with the loop resistance left out turns the source with the current
    wrong = model.state_factors(time, vectors, SUPPLY, SUPPLY, alone, [0.0] * 3)
    assert abs(cmath.phase(wrong[0][3])) > math.radians(0.5)


def test_state_factors_fail_without_a_settled_states_level():
    time, vectors = states_run({}, lambda count: 1.2, codes=(15, 6))
    with pytest.raises(MeasureError, match="l = 15 does not last"):
        model.state_factors(time, vectors, SUPPLY, SUPPLY, [(1.0, 1.2)] * 3, [4.5] * 3)
