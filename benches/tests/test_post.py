# Tests of the bench figures on synthetic runs

from pathlib import Path

import numpy as np
import pytest

from benches import post
from benches.tests.rawfile import write_raw
from model import coding

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"

PERIOD = post.PERIOD
STEP = 2e-12
SUPPLY = 1.2
CODES = [1, 14, 17]
FIRST_FRAME = 5e-9
LATENCY = 1.75e-9


def synthetic_run(codes=CODES, drop=None):
    """Frame output, code pins and ideal bridge outputs for one frame of each code."""
    frames = len(codes)
    stop = FIRST_FRAME + LATENCY + (frames * coding.SLOTS * coding.CYCLES_PER_SLOT + 2) * PERIOD
    time = np.arange(0, stop, STEP)
    vectors = {"v(frame)": np.zeros_like(time)}
    for bit in range(5):
        vectors[f"v(code{bit})"] = np.zeros_like(time)
    outputs = {f"v(out{way}_{side})": np.zeros_like(time) for way in range(3) for side in "pn"}
    frame_cycles = coding.SLOTS * coding.CYCLES_PER_SLOT
    for index, code in enumerate(codes):
        rise = FIRST_FRAME + index * frame_cycles * PERIOD
        vectors["v(frame)"][(time >= rise) & (time < rise + 2e-9)] = SUPPLY
        for bit in range(5):
            vectors[f"v(code{bit})"][time >= rise - 3e-9] = SUPPLY * ((code >> bit) & 1)
        start = rise + LATENCY
        for cycle in range(frame_cycles):
            slot = cycle // coding.CYCLES_PER_SLOT
            for way in range(3):
                if not coding.way_on(code, way, slot) or (index, way, cycle) == drop:
                    continue
                begin = start + cycle * PERIOD
                outputs[f"v(out{way}_p)"][(time >= begin) & (time < begin + PERIOD / 2)] = SUPPLY
                outputs[f"v(out{way}_n)"][(time >= begin + PERIOD / 2) & (time < begin + PERIOD)] = SUPPLY
    vectors.update(outputs)
    vectors.update(retime_vectors(time))
    return time, vectors


def retime_vectors(time):
    """slot_clk rising at even nanoseconds, each flop clock 0.2 ns later, and pwm changing at every falling edge plus
    0.5 ns on way 0, 0.6 ns on way 1 and 0.4 ns on way 2."""
    def square(rises, width=1e-9):
        return SUPPLY * ((time[:, None] >= rises) & (time[:, None] < rises + width)).any(axis=1)

    even = np.arange(0, time[-1], 2e-9)
    vectors = {"v(slot_clk)": square(even)}
    for way, delay in enumerate((0.5e-9, 0.6e-9, 0.4e-9)):
        vectors[f"v(xdut.xcore.xway{way}.xgate.flop_ck)"] = square(even + 0.2e-9)
        vectors[f"v(xdut.pwm{way})"] = square(np.arange(1e-9, time[-1], 4e-9) + delay, 2e-9)
    return vectors


def run_function(tmp_path, monkeypatch, capsys, **kwargs):
    time, vectors = synthetic_run(**kwargs)
    write_raw(tmp_path / "function.raw", time, vectors)
    monkeypatch.setattr(post, "RETIME", str(CASES / "retime_flop.csv"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    monkeypatch.setenv("SIGNOFF_VPA", str(SUPPLY))
    status = post.main(["function"])
    return status, capsys.readouterr().out


def test_function_counts_a_clean_run(tmp_path, monkeypatch, capsys):
    status, output = run_function(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert "cycle_errors = 0" in output


def test_function_prints_the_pulse_margins(tmp_path, monkeypatch, capsys):
    # Ideal half-cycles of 250 ps, sampled every 2 ps, last half a period at the full supply
    status, output = run_function(tmp_path, monkeypatch, capsys)
    figures = dict(line.split(" = ") for line in output.splitlines() if line.endswith(tuple("0123456789")) and " = " in line)
    assert status == 0
    for name in ("steady_widest_pct", "steady_narrowest_pct", "first_widest_pct", "first_narrowest_pct"):
        assert abs(float(figures[name]) - 50.0) < 1.0
    assert float(figures["lowest_peak_pct"]) == 100.0


def test_function_prints_the_retime_margins(tmp_path, monkeypatch, capsys):
    # Setup is tightest on way 1 (1.6 ns after the rise before), hold on way 2; ss_hot asks 80 ps and -50 ps
    status, output = run_function(tmp_path, monkeypatch, capsys)
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert status == 0
    assert float(figures["retime_setup_ns"]) == pytest.approx(2.2 - 1.6 - 0.08, abs=0.003)
    assert float(figures["retime_hold_ns"]) == pytest.approx(1.4 - 0.2 + 0.05, abs=0.003)
    assert float(figures["retime_capture_min_ns"]) == pytest.approx(0.2, abs=0.003)
    assert float(figures["retime_capture_max_ns"]) == pytest.approx(0.2, abs=0.003)


def test_function_tells_a_wide_first_pulse_from_steady_ones(tmp_path, monkeypatch, capsys):
    # Way 2 starts at code 14 after a park, so its first P half-cycle is stretched here to 64% of the period
    time, vectors = synthetic_run()
    out = vectors["v(out2_p)"]
    first = np.flatnonzero(out > 0)[0]
    out[first:first + int(0.64 * PERIOD / STEP)] = SUPPLY
    write_raw(tmp_path / "function.raw", time, vectors)
    monkeypatch.setattr(post, "RETIME", str(CASES / "retime_flop.csv"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    monkeypatch.setenv("SIGNOFF_VPA", str(SUPPLY))
    assert post.main(["function"]) == 0
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert float(figures["first_widest_pct"]) == pytest.approx(64.0, abs=1.0)
    assert float(figures["steady_widest_pct"]) == pytest.approx(50.0, abs=1.0)


def test_function_counts_a_missing_cycle(tmp_path, monkeypatch, capsys):
    status, output = run_function(tmp_path, monkeypatch, capsys, drop=(1, 2, 3))
    assert status == 0
    assert "cycle_errors = 2" in output


def test_function_fails_without_its_vectors(tmp_path, monkeypatch, capsys):
    time, vectors = synthetic_run()
    del vectors["v(out1_n)"]
    write_raw(tmp_path / "function.raw", time, vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    monkeypatch.setenv("SIGNOFF_VPA", str(SUPPLY))
    assert post.main(["function"]) == 1


def test_function_fails_without_the_supply(tmp_path, monkeypatch, capsys):
    time, vectors = synthetic_run()
    write_raw(tmp_path / "function.raw", time, vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_VPA", str(SUPPLY))
    assert post.main(["function"]) == 1


def test_frame_windows_follow_the_outputs(tmp_path):
    time, vectors = synthetic_run()
    windows = post.frame_windows(time, {name.lower(): values for name, values in vectors.items()}, SUPPLY, SUPPLY)
    assert [code for _, _, code in windows] == CODES
    assert windows[0][0] == pytest.approx(FIRST_FRAME + LATENCY - PERIOD / 4, abs=5e-12)
    assert windows[1][0] - windows[0][0] == pytest.approx(24 * PERIOD, abs=5e-12)


def test_output_devices_from_a_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt output_stage d0p out0_p vdd vpa vss vpa0\n"
        "XMa out0_p g0p vpa0 vpa sg13_lv_pmos w=740u l=0.13u\n"
        "XMb out0_p g0p vss vss sg13_lv_nmos w=232u l=0.13u\n"
        "XMc g0p d0p vdd vdd sg13_lv_pmos w=200u l=0.13u\n"
        ".ends\n")
    ports, devices = post.output_devices(netlist)
    assert ports == ["d0p", "out0_p", "vdd", "vpa", "vss", "vpa0"]
    assert devices == [("XMa", "out0_p", "g0p", "vpa0"), ("XMb", "out0_p", "g0p", "vss")]
    with pytest.raises(post.MeasureError):
        post.output_devices(tmp_path / "missing.spice")



CELLS = (".subckt output_stage d0p k0p out0_p vdd vpa vss vss0\n"
         "XMbn out0_p g0p vss0 vss sg13_lv_nmos w=280u l=0.13u\n"
         "XMkd gk0p kb0p vpa vpa sg13_lv_pmos w=8u l=0.13u\n"
         "XMk out0_p gk0p vss0 vss sg13_lv_nmos w=20u l=0.13u\n"
         "C1 gk0p vss 1f\n"
         ".ends\n"
         ".subckt gate pwm ap vdd vss\n"
         "XMa ap pwm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1\n"
         ".ends\n"
         ".subckt sg13g2_buf_2 X A VDD VSS\n"
         "XN0 net1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n\n"
         ".ends\n")
LEVELS = (".subckt triad pwm_in out0_p vdd vpa vss\n"
          "xbuf pwm pwm_in vdd vss sg13g2_buf_2\n"
          "xcore pwm out0_p vdd vpa vss core\n"
          ".ends triad\n"
          ".subckt core pwm out0_p vdd vpa vss\n"
          "xgate pwm ap vdd vss gate\n"
          "xout ap k0p sw0p vdd vpa vss vss0 output_stage\n"
          "rwire sw0p out0_p 0.2\n"
          "xcvdd vss vdd vss vss sg13_lv_nmos w=7700u l=2u ng=770\n"
          "xrvdd vdd vdd_bulk vss rsil w=25u l=0.5u m=1 b=0\n"
          ".ends core\n")
HARNESS = ("vvdd vdd 0 1.2\n"
           "xdut pwm_pin out0_p vdd vpa vss triad\n"
           "+ \n")


def macro(tmp_path, cells=CELLS, levels=LEVELS, harness=HARNESS):
    for name, text in (("cells.spice", cells), ("levels.spice", levels), ("harness.spice", harness)):
        (tmp_path / name).write_text(text)
    return post.macro_devices(tmp_path / "cells.spice", [tmp_path / "levels.spice"], tmp_path / "harness.spice")


def test_macro_devices_flatten_the_hierarchy_into_groups(tmp_path):
    print("flattening a small macro into its device groups")
    devices = macro(tmp_path)
    assert sorted(devices) == sorted([
        ("buffer", "xdut.xbuf.xn0", "xdut.xbuf.net1", "pwm_pin", "vss", "vss"),
        ("gate", "xdut.xcore.xgate.xma", "xdut.xcore.ap", "xdut.pwm", "vdd", "vdd"),
        ("output", "xdut.xcore.xout.xmbn", "xdut.xcore.sw0p", "xdut.xcore.xout.g0p", "xdut.xcore.vss0", "vss"),
        ("driver", "xdut.xcore.xout.xmkd", "xdut.xcore.xout.gk0p", "xdut.xcore.xout.kb0p", "vpa", "vpa"),
        ("output", "xdut.xcore.xout.xmk", "xdut.xcore.sw0p", "xdut.xcore.xout.gk0p", "xdut.xcore.vss0", "vss"),
        ("decoupling", "xdut.xcore.xcvdd", "vss", "vdd", "vss", "vss"),
    ])
    lines = post.save_lines(devices, width=40)
    assert lines[0].startswith(".save v(")
    assert all(line.startswith("+ v(") for line in lines[1:])
    saved = " ".join(lines)
    for net in ("xdut.xcore.xout.gk0p", "pwm_pin", "xdut.xbuf.net1", "vss"):
        assert f"v({net})" in saved
    assert saved.count("v(vss)") == 1


def test_macro_devices_fail_on_what_they_cannot_place(tmp_path):
    print("refusing a device outside the groups, an unknown cell, a wrong port count and a missing file")
    with pytest.raises(post.MeasureError):
        macro(tmp_path, levels=LEVELS.replace("xcore pwm", "XMstray pwm_in vdd vss vss sg13_lv_nmos w=1u\nxcore pwm"))
    with pytest.raises(post.MeasureError):
        macro(tmp_path, levels=LEVELS.replace("sg13g2_buf_2", "sg13g2_buf_8"))
    with pytest.raises(post.MeasureError):
        macro(tmp_path, levels=LEVELS.replace("xgate pwm ap vdd vss gate", "xgate pwm ap vdd gate"))
    with pytest.raises(post.MeasureError):
        macro(tmp_path, harness="xother pwm_pin out0_p vdd vpa vss triad\n")
    with pytest.raises(post.MeasureError):
        macro(tmp_path, cells=CELLS + CELLS)
    with pytest.raises(post.MeasureError):
        post.macro_devices(tmp_path / "missing.spice", [tmp_path / "levels.spice"], tmp_path / "harness.spice")


def gate_wave(time, starts):
    """A P-side bridge gate: high while parked, low in the P half of each active cycle."""
    gate = np.full_like(time, SUPPLY)
    for start in starts:
        gate[(time >= start) & (time < start + PERIOD / 2)] = 0.0
    return gate


def test_unpark_edges_are_the_first_cycle_after_each_park():
    print("picking un-park edges out of a gate that parks twice")
    time = np.arange(0, 20e-9, STEP)
    first = [2e-9 + cycle * PERIOD for cycle in range(6)]
    second = [9e-9 + cycle * PERIOD for cycle in range(4)]
    third = [14e-9 + cycle * PERIOD for cycle in range(3)]
    edges = post.unpark_edges(time, gate_wave(time, first + second + third), SUPPLY / 2)
    assert edges == pytest.approx([2e-9, 9e-9, 14e-9], abs=STEP)
    # A gate that starts in an active cycle has not un-parked there
    running = gate_wave(time, [0.0] + first)
    assert post.unpark_edges(time, running, SUPPLY / 2) == pytest.approx([2e-9], abs=STEP)
    with pytest.raises(post.MeasureError):
        post.unpark_edges(time, np.full_like(time, SUPPLY), SUPPLY / 2)


def test_stress_stretches_take_each_ways_own_unpark_out_of_its_level():
    print("sorting a stress run into l = 18, l = 14 and each way's own un-park")
    time = np.arange(0, 40e-9, STEP)
    windows = [(0.0, 12e-9, 0), (12e-9, 24e-9, 14), (24e-9, 36e-9, 18), (36e-9, 48e-9, 0)]
    # way 0 un-parks after the code-0 frame, way 2 after its own park inside l = 18
    masks = post.stress_stretches(time, windows, {0: [12.5e-9], 1: [], 2: [30e-9]})

    def held(name, at):
        return bool(masks[name][int(round(at / STEP))])

    assert held("unpark", 12.5e-9 - PERIOD / 4 + STEP) and held("unpark", 12.5e-9 + PERIOD - STEP)
    assert held("unpark", 30e-9) and not held("l18", 30e-9)
    assert not held("l14", 12.6e-9) and held("l14", 20e-9)
    assert held("l18", 26e-9)
    # the park frame after l = 18 counts with l = 18, up to the end of the run
    assert held("l18", 39.9e-9)
    assert not any(held(name, 6e-9) for name in masks)
    assert not (masks["unpark"] & (masks["l18"] | masks["l14"])).any()
    with pytest.raises(post.MeasureError, match="vpeak_l14"):
        post.stress_stretches(time, [(0.0, 40e-9, 18)], {0: [12.5e-9]})


def test_rail_excursion_finds_each_worst_side_in_either_order():
    print("finding the outputs furthest past their rails")
    time = np.linspace(0, 1e-9, 101)
    low, high = np.zeros_like(time), np.full_like(time, SUPPLY)
    dip = np.where(time > 0.5e-9, SUPPLY, -0.25 * np.sin(np.pi * time / 0.5e-9))
    bump = np.where(time < 0.5e-9, 0.0, SUPPLY + 0.08 * np.sin(np.pi * (time - 0.5e-9) / 0.5e-9))
    shallow = dip * 0.4
    for order in ([("a", dip), ("b", bump), ("c", shallow)], [("c", shallow), ("b", bump), ("a", dip)]):
        outputs = {name: (values, low, high) for name, values in order}
        (below, below_name, below_time), (above, above_name, above_time) = post.rail_excursion(time, outputs)
        assert below == pytest.approx(0.25, abs=1e-3)
        assert below_name == "a" and below_time == pytest.approx(0.25e-9, abs=1e-11)
        assert above == pytest.approx(0.08, abs=1e-3)
        assert above_name == "b" and above_time == pytest.approx(0.75e-9, abs=1e-11)
    with pytest.raises(post.MeasureError):
        post.rail_excursion(time, {})
    with pytest.raises(post.MeasureError):
        post.rail_excursion(time, {"a": (np.full_like(time, np.nan), low, high)})

CORE = """.subckt core d0p out0_p vdd vpa vss
xout d0p sw0p
+ vdd vpa vss vpa0 output_stage
.param rwire_vpa=0.125 rwire_out=0.3
rwire_vpa0 vpa vpa0 {rwire_vpa}
rwire_vss0 vss0 vss 0.25 tc1=4e-3
.ends core
"""


def test_stage_ports_map_to_core_nets():
    ports = ["d0p", "out0_p", "vdd", "vpa", "vss", "vpa0"]
    probes = post.stage_probes(ports, post.re.sub(r"\n\+", " ", CORE))
    assert probes == {"d0p": "d0p", "out0_p": "xdut.xcore.sw0p", "vdd": "vdd", "vpa": "vpa", "vss": "vss",
                      "vpa0": "xdut.xcore.vpa0"}
    with pytest.raises(post.MeasureError):
        post.stage_probes(ports[:-1], post.re.sub(r"\n\+", " ", CORE))
    with pytest.raises(post.MeasureError):
        post.stage_probes(ports, ".subckt core a b\n.ends\n")


def test_wiring_resistors_by_value_and_by_parameter():
    assert post.wiring_ohms(CORE, "rwire_vpa0") == 0.125
    assert post.wiring_ohms(CORE, "rwire_vss0") == 0.25
    assert post.wiring_ohms(CORE, "rwire_vss0", temp=77) == pytest.approx(0.25 * 1.2)
    assert post.wiring_ohms(CORE, "rwire_vpa0", temp=-40) == 0.125
    with pytest.raises(post.MeasureError):
        post.wiring_ohms(CORE, "rwire_vpa1")
    with pytest.raises(post.MeasureError):
        post.wiring_ohms(CORE.replace("{rwire_vpa}", "{rwire_unknown}"), "rwire_vpa0")


def test_slow_latency_is_accepted_and_a_slot_late_is_not(tmp_path):
    time, vectors = synthetic_run()
    waves = {name.lower(): values for name, values in vectors.items()}
    rises, _ = post.frames(time, waves, SUPPLY)
    assert post.latency(time, waves, rises, SUPPLY) == pytest.approx(LATENCY, abs=5e-12)

    def delayed(seconds):
        shift = int(round(seconds / STEP))
        return {name: (np.concatenate((np.zeros(shift), values[:-shift])) if name.startswith("v(out") else values)
                for name, values in waves.items()}

    # Slow corners put the first half-cycle just past 2 ns, a whole slot late is a misalignment
    assert post.latency(time, delayed(0.5e-9), rises, SUPPLY) == pytest.approx(LATENCY + 0.5e-9, abs=5e-12)
    with pytest.raises(post.MeasureError):
        post.latency(time, delayed(2.0e-9), rises, SUPPLY)


def sweep_run(amplitude_of, codes=(0, 9, 18)):
    """A sweep run whose load voltage in each frame is a cosine of amplitude_of(code)."""
    time, vectors = synthetic_run(codes=list(codes))
    frame = coding.SLOTS * coding.CYCLES_PER_SLOT * PERIOD
    load = np.zeros_like(time)
    vpa_current = np.zeros_like(time)
    for index, code in enumerate(codes):
        start = FIRST_FRAME + LATENCY + index * frame
        inside = (time >= start - PERIOD / 4) & (time < start - PERIOD / 4 + frame)
        load[inside] = amplitude_of(code) * np.cos(2 * np.pi * time[inside] / PERIOD)
        vpa_current[inside] = -0.01 * code
    vectors.update({"v(lp)": load / 2, "v(ln)": -load / 2, "i(vvdd)": np.full_like(time, -0.01),
                    "i(vvpa)": vpa_current, "v(rf_p)": np.zeros_like(time), "v(rf_n)": np.zeros_like(time),
                    "i(vrf_p)": np.zeros_like(time), "i(vrf_n)": np.zeros_like(time)})
    return time, vectors


def test_settled_levels_read_each_level_and_its_powers(capsys):
    frames = post.settled_levels(*sweep_run(lambda code: 0.1 * code, codes=(0, 0, 9, 9, 18, 18)), SUPPLY, SUPPLY,
                                 (0, 9, 18), 8e-9, {0: 6, 9: 6, 18: 6})
    assert [frame[0] for frame in frames] == [0, 9, 18]
    code, output, pout_w, pvdd_w, pvpa_w, pin_w = frames[2]
    assert abs(output) == pytest.approx(1.8, rel=1e-3)
    # 1.8 V peak into 25 ohm is 64.8 mW, from 12 mW on vdd and 216 mW on vpa
    assert pout_w == pytest.approx(0.0648, rel=2e-3)
    assert pvdd_w == pytest.approx(0.012, rel=1e-6) and pvpa_w == pytest.approx(0.216, rel=1e-3)
    post.print_frame(*frames[2])
    assert "pae 28.42%" in capsys.readouterr().out


def test_settled_levels_fail_without_the_supply_currents():
    time, vectors = sweep_run(lambda code: 0.1 * code, codes=(0, 0, 9, 9, 18, 18))
    del vectors["i(vvpa)"]
    with pytest.raises(post.MeasureError):
        post.settled_levels(time, vectors, SUPPLY, SUPPLY, (0, 9, 18), 8e-9, {0: 6, 9: 6, 18: 6})



def test_stress_pulse_widths_leave_out_pulses_cut_by_reset():
    time, vectors = synthetic_run()
    waves = {name.lower(): values for name, values in vectors.items()}
    windows = post.frame_windows(time, waves, SUPPLY, SUPPLY)
    # rst_n falls in the code 17 frame and cuts way 0's P half-cycle 0.7 ns later to a fifth of a period
    out = waves["v(out0_p)"]
    cut = np.flatnonzero((time[1:] > windows[2][0] + 6 * PERIOD) & (out[1:] > 0) & (out[:-1] == 0))[0] + 1
    fall = time[cut] - 0.7e-9
    waves["v(rst_n)"] = np.where((time > fall) & (time < fall + 0.5e-9), 0.0, SUPPLY)
    out[cut + int(0.2 * PERIOD / STEP):cut + int(0.5 * PERIOD / STEP)] = 0.0
    steady, first = post.stress_pulse_widths(time, waves, SUPPLY, SUPPLY, windows)
    assert min(steady) == pytest.approx(50.0, abs=1.0)
    assert min(first) == pytest.approx(50.0, abs=1.0)
    # Without the exclusion the cut pulse would set the narrowest
    outputs = {way: (waves[f"v(out{way}_p)"], waves[f"v(out{way}_n)"]) for way in range(3)}
    steady, _ = post.measure.pulse_widths(time, outputs, SUPPLY, post.FREQUENCY, post.complete(windows, time))
    assert min(steady) == pytest.approx(20.0, abs=1.0)
    del waves["v(rst_n)"]
    with pytest.raises(post.MeasureError):
        post.stress_pulse_widths(time, waves, SUPPLY, SUPPLY, windows)
