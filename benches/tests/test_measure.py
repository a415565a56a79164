# Tests of the waveform measurements

import math

import numpy as np
import pytest

from benches import measure
from model import coding

FREQUENCY = 2.0e9
PERIOD = 1.0 / FREQUENCY


def uneven_time(stop, seed=1):
    # Simulator steps are uneven, so the tests use uneven steps too
    steps = np.random.default_rng(seed).uniform(0.5e-12, 1.5e-12, int(stop / 1e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_fundamental_of_known_cosine():
    time = uneven_time(5e-9)
    values = 0.7 * np.cos(2 * math.pi * FREQUENCY * time) + 0.2 * np.cos(6 * math.pi * FREQUENCY * time) + 0.3
    result = measure.fundamental(time, values, FREQUENCY, 1e-9, 6)
    assert abs(result) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(result) == pytest.approx(0.0, abs=1e-2)


def test_fundamental_phase_of_sine():
    time = uneven_time(4e-9)
    values = 0.5 * np.sin(2 * math.pi * FREQUENCY * time)
    result = measure.fundamental(time, values, FREQUENCY, 0.0, 4)
    assert abs(result) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(result) == pytest.approx(-math.pi / 2, abs=1e-2)


def test_fundamental_of_square_wave():
    time = uneven_time(4e-9)
    values = np.where(np.sin(2 * math.pi * FREQUENCY * time) >= 0, 1.2, -1.2)
    result = measure.fundamental(time, values, FREQUENCY, 0.0, 7)
    assert abs(result) == pytest.approx(4 / math.pi * 1.2, rel=1e-2)


def test_fundamental_rejects_bad_windows_and_data():
    time = uneven_time(2e-9)
    values = np.cos(2 * math.pi * FREQUENCY * time)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(time, values, FREQUENCY, 0.0, 8)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(time, values, FREQUENCY, 0.0, 1.5)
    values[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.fundamental(time, values, FREQUENCY, 0.0, 2)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(time[::-1], values, FREQUENCY, 0.0, 2)


def test_average_of_ramp_and_constant():
    time = uneven_time(3e-9)
    assert measure.average(time, np.full_like(time, 0.12), 0.5e-9, 2.5e-9) == pytest.approx(0.12)
    ramp = time / 1e-9
    assert measure.average(time, ramp, 1e-9, 2e-9) == pytest.approx(1.5, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.average(time, ramp, 2e-9, 1e-9)


def test_power_dbm():
    assert measure.power_dbm(1.0, 25.0) == pytest.approx(10 * math.log10(20.0), abs=1e-9)
    assert measure.power_dbm(2.0, 25.0) - measure.power_dbm(1.0, 25.0) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.power_dbm(0.0, 25.0)


def test_pae_counts_input_power_against_output():
    assert measure.pae_percent(0.063, 0.001, 0.2) == pytest.approx(31.0)
    assert measure.pae_percent(0.001, 0.063, 0.2) == pytest.approx(-31.0)
    with pytest.raises(measure.MeasureError):
        measure.pae_percent(0.063, 0.001, 0.0)


def test_device_peak_picks_worst_in_either_order():
    time = np.linspace(0, 1e-9, 101)
    waves = {
        "vpa": np.full_like(time, 1.2),
        "vss": np.zeros_like(time),
        "out": 1.2 * (time > 0.5e-9),
        "gate_high": np.full_like(time, 1.25),
        "gate_low": 1.35 * (time < 0.5e-9),
    }
    first = ("mn", "out", "gate_low", "vss")
    second = ("mp", "out", "gate_high", "vpa")
    for devices in ([first, second], [second, first]):
        peak, name, term = measure.device_peak(waves, devices)
        assert peak == pytest.approx(1.35)
        assert (name, term) == ("mn", "vgs")
    # A swapped drain and source keeps the magnitude
    assert measure.device_peak(waves, [("mn", "vss", "gate_low", "out")])[0] == pytest.approx(1.35)
    with pytest.raises(measure.MeasureError):
        measure.device_peak(waves, [("mx", "missing", "gate_low", "vss")])
    with pytest.raises(measure.MeasureError):
        measure.device_peak(waves, [])


def test_level_error_endpoint_line():
    straight = {level: 0.1 + 0.05 * level for level in (0, 1, 6, 12, 18)}
    assert measure.level_error_lsb(straight)[0] == pytest.approx(0.0, abs=1e-12)
    bowed = dict(straight)
    bowed[6] -= 0.3 * 0.05
    bowed[12] += 0.1 * 0.05
    error, level = measure.level_error_lsb(bowed)
    assert error == pytest.approx(0.3)
    assert level == 6
    reordered = dict(sorted(bowed.items(), reverse=True))
    assert measure.level_error_lsb(reordered) == (error, level)
    with pytest.raises(measure.MeasureError):
        measure.level_error_lsb({0: 0.1, 18: 1.0})
    with pytest.raises(measure.MeasureError):
        measure.level_error_lsb({0: 1.0, 6: 0.5, 18: 0.1})


def test_spread_in_either_order():
    assert measure.spread_percent([1.0, 1.02, 1.01]) == pytest.approx(2.0)
    assert measure.spread_percent([1.02, 1.0, 1.01]) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.spread_percent([1.0])
    with pytest.raises(measure.MeasureError):
        measure.spread_percent([1.0, -1.0])


def test_read_wrdata(tmp_path):
    path = tmp_path / "out.txt"
    rows = [f"{t:e} {t * 2:e} {t:e} {-t:e}" for t in (0.0, 1e-12, 2e-12)]
    path.write_text("\n".join(rows) + "\n")
    time, waves = measure.read_wrdata(path, ["a", "b"])
    assert list(waves) == ["a", "b"]
    assert waves["a"][2] == pytest.approx(4e-12)
    assert waves["b"][1] == pytest.approx(-1e-12)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])
    path.write_text("0 1 0 2\n1e-12 garbled 1e-12 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", ["a", "b"])
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])


def bridge_outputs(active, supply=1.2, runt_at=None, step=1e-12):
    """Ideal bridge outputs, one entry of `active` for every carrier cycle."""
    time = np.arange(0, (len(active) + 1) * PERIOD, step)
    cycle = np.floor(time / PERIOD).astype(int)
    phase = (time / PERIOD) % 1.0
    on = np.array([active[index] if index < len(active) else False for index in cycle])
    out_p = np.where(on & (phase >= 0.1) & (phase < 0.6), supply, 0.0)
    out_n = np.where(on & (phase >= 0.6), supply, 0.0)
    if runt_at is not None:
        out_p = out_p + np.where(np.abs(time - runt_at) < 30e-12, 0.8 * supply, 0.0)
    return time, out_p, out_n


def test_count_cycles_whole_and_runt():
    time, out_p, out_n = bridge_outputs([True, True, False, True, False, False, False, False])
    assert measure.count_cycles(time, out_p, 1.2, PERIOD, 0.0, 4e-9) == (3, 0)
    assert measure.count_cycles(time, out_n, 1.2, PERIOD, 0.0, 4e-9) == (3, 0)
    time, out_p, out_n = bridge_outputs([True, False, False, False], runt_at=1.25e-9)
    assert measure.count_cycles(time, out_p, 1.2, PERIOD, 0.0, 2e-9) == (1, 1)


def test_cycle_errors_against_slot_counts():
    code = 14
    frame = coding.SLOTS * coding.CYCLES_PER_SLOT
    pattern = {way: [coding.way_on(code, way, cycle // coding.CYCLES_PER_SLOT) for cycle in range(frame)]
               for way in range(coding.WAYS)}
    waves = {}
    for way, active in pattern.items():
        time, out_p, out_n = bridge_outputs(active)
        waves[way] = (out_p, out_n)

    def expected(level):
        return [coding.CYCLES_PER_SLOT * count for count in coding.slot_counts(level)]

    windows = [(0.0, frame * PERIOD, code)]
    assert measure.cycle_errors(time, waves, 1.2, FREQUENCY, windows, expected)[0] == 0
    # The same outputs judged against the next code miss one slot of way 1
    assert measure.cycle_errors(time, waves, 1.2, FREQUENCY, [(0.0, frame * PERIOD, 15)], expected)[0] == 8
    with pytest.raises(measure.MeasureError):
        measure.cycle_errors(time, waves, 1.2, FREQUENCY, [], expected)


def test_pulse_still_high_at_end_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.excursions(time, 1.2 * (time > 0.5e-9), 0.12, 1.08, 0.6)


def test_slot_counts_of_the_interleaved_decomposition():
    assert coding.slot_counts(14) == [5, 4, 5]
    assert coding.slot_counts(13) == [5, 4, 4]
    assert coding.slot_counts(18) == [6, 6, 6]
    assert coding.slot_counts(25) == [6, 6, 6]
    assert [sum(coding.slot_counts(level)) for level in range(19)] == list(range(19))
    assert [coding.way_on(14, 1, slot) for slot in range(6)] == [False, False, True, True, True, True]


def test_pulse_after_the_window_is_not_judged():
    time = np.linspace(0, 1e-9, 1001)
    values = 1.2 * (time > 0.5e-9)
    assert measure.count_cycles(time, values, 1.2, PERIOD, 0.0, 0.4e-9) == (0, 0)


def test_rising_edges_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    values = np.array([0.0, 1.0, 0.0, 0.5, 1.5])
    edges = measure.rising_edges(time, values, 0.6)
    assert edges == pytest.approx([0.6e-9, 3.1e-9])
    assert len(measure.rising_edges(time, -values, 0.6)) == 0


def shaped_output(cycles, widths, supply=1.2, step=1e-12):
    """One bridge output with a pulse of widths[k] periods starting at each listed cycle k."""
    time = np.arange(0, (max(cycles) + 3) * PERIOD, step)
    values = np.zeros_like(time)
    for cycle, width in zip(cycles, widths):
        begin = (cycle + 0.1) * PERIOD
        values[(time >= begin) & (time < begin + width * PERIOD)] = supply
    return time, values


def test_first_pulse_after_a_park_is_told_apart():
    # Cycles 0 to 3 active, a park of three cycles, then 7 to 9 active
    cycles = [0, 1, 2, 3, 7, 8, 9]
    widths = [0.62, 0.48, 0.50, 0.52, 0.40, 0.55, 0.47]
    time, values = shaped_output(cycles, widths)
    found = measure.classify_pulses(time, values, 1.2, PERIOD, time[-1])
    assert [entry[3] for entry in found] == [True, False, False, False, True, False, False]
    assert [entry[1] / PERIOD for entry in found] == pytest.approx(widths, abs=0.01)


def test_pulse_widths_pick_the_extremes_in_either_order():
    window = [(0.0, 10 * PERIOD, 14)]
    for widths in ([0.62, 0.48, 0.50, 0.52, 0.40, 0.55, 0.47], [0.40, 0.55, 0.47, 0.52, 0.62, 0.48, 0.50]):
        time, values = shaped_output([0, 1, 2, 3, 7, 8, 9], widths)
        steady, first = measure.pulse_widths(time, {0: (values, np.zeros_like(values))}, 1.2, FREQUENCY, window)
        assert sorted(first) == pytest.approx(sorted(100 * w for w in (widths[0], widths[4])), abs=0.5)
        assert max(steady) == pytest.approx(100 * max(widths[1:4] + widths[5:]), abs=0.5)
        assert min(steady) == pytest.approx(100 * min(widths[1:4] + widths[5:]), abs=0.5)


def test_pulse_widths_leave_out_excluded_spans_and_count_runts():
    time, values = shaped_output([0, 1, 2, 3, 7, 8, 9], [0.5, 0.5, 0.2, 0.5, 0.5, 0.5, 0.5])
    outputs = {0: (values, np.zeros_like(values))}
    window = [(0.0, 10 * PERIOD, 14)]
    steady, _ = measure.pulse_widths(time, outputs, 1.2, FREQUENCY, window)
    assert min(steady) == pytest.approx(20.0, abs=0.5)
    steady, _ = measure.pulse_widths(time, outputs, 1.2, FREQUENCY, window, exclude=[(2.0 * PERIOD, 2.5 * PERIOD)])
    assert min(steady) == pytest.approx(50.0, abs=0.5)
    # A pulse that never reaches 90% of the supply is a runt of zero width
    runt = np.where(values > 0, 1.0, 0.0)
    runt[time > 5 * PERIOD] = values[time > 5 * PERIOD]
    steady, first = measure.pulse_widths(time, {0: (runt, np.zeros_like(runt))}, 1.2, FREQUENCY, window)
    assert min(steady) == 0.0 and min(first) == 0.0


def test_pulse_widths_fail_without_pulses_or_on_bad_data():
    time, values = shaped_output([0, 1, 2], [0.5, 0.5, 0.5])
    window = [(0.0, 4 * PERIOD, 14)]
    flat = np.zeros_like(values)
    with pytest.raises(measure.MeasureError):
        measure.pulse_widths(time, {0: (flat, flat)}, 1.2, FREQUENCY, window)
    with pytest.raises(measure.MeasureError):
        measure.pulse_widths(time, {0: (values, flat)}, 1.2, FREQUENCY, [])
    garbled = values.copy()
    garbled[50] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.pulse_widths(time, {0: (garbled, flat)}, 1.2, FREQUENCY, window)
    # One output that never parks has no first pulse inside a window after its start
    steady_only = [(2 * PERIOD, 4 * PERIOD, 14)]
    with pytest.raises(measure.MeasureError):
        measure.pulse_widths(time, {0: (values, flat)}, 1.2, FREQUENCY, steady_only)


def test_terminal_peak_reads_every_pair():
    print("reading each terminal pair of a device whose bulk is not on its source")
    time = np.linspace(0, 1e-9, 11)
    waves = {"d": np.full_like(time, 1.0), "g": np.zeros_like(time), "s": np.full_like(time, 0.2),
             "b": np.full_like(time, -0.5)}
    assert measure.terminal_peak(waves, ("d", "g", "s", "b")) == (pytest.approx(1.5), "vbd")
    # with the bulk on the source, gate to drain sets it
    assert measure.terminal_peak(waves, ("d", "g", "s", "s")) == (pytest.approx(1.0), "vgd")
    # a step below ground counts by its magnitude
    waves["g"] = -0.7 * (time > 0.5e-9)
    assert measure.terminal_peak(waves, ("d", "g", "s", "s")) == (pytest.approx(1.7), "vgd")
    with pytest.raises(measure.MeasureError):
        measure.terminal_peak(waves, ("d", "missing", "s", "b"))
    waves["b"] = np.full_like(time, np.nan)
    with pytest.raises(measure.MeasureError):
        measure.terminal_peak(waves, ("d", "g", "s", "b"))


def test_device_stress_counts_and_picks_worst_in_either_order():
    print("judging two groups of devices against 1.4 V")
    time = np.linspace(0, 1e-9, 11)
    waves = {"vpa": np.full_like(time, 1.2), "vss": np.zeros_like(time), "vdd": np.full_like(time, 1.32),
             "kb": 1.32 + 0.2 * (time > 0.5e-9), "gk": -0.1 * (time > 0.5e-9), "x": np.full_like(time, 0.6)}
    driver_high = ("driver", "mkd", "gk", "kb", "vpa", "vpa")
    driver_low = ("driver", "mkb", "kb", "vdd", "vss", "vss")
    gate = ("gate", "mg", "x", "vdd", "vss", "vss")
    for devices in ([driver_high, driver_low, gate], [gate, driver_low, driver_high]):
        groups = measure.device_stress(waves, devices, 1.4)
        assert groups["driver"] == (2, 2, pytest.approx(1.62), "mkd", "vgd")
        assert groups["gate"] == (0, 1, pytest.approx(1.32), "mg", "vgs")
    with pytest.raises(measure.MeasureError):
        measure.device_stress(waves, [("gate", "mx", "x", "nothing", "vss", "vss")], 1.4)
    with pytest.raises(measure.MeasureError):
        measure.device_stress(waves, [("gate", "mx", "x", "vdd", "vss")], 1.4)
    with pytest.raises(measure.MeasureError):
        measure.device_stress(waves, [], 1.4)
