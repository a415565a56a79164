# Waveform measurements

import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with the vectors `names`, in order.

    wrdata writes a time column before every vector. Returns the time axis and a
    dict of the vectors.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasureError(f"{path} holds no samples")
    width = 2 * len(names)
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != width:
        raise MeasureError(f"{path}: expected {width} columns for {len(names)} vectors")
    time = data[:, 0]
    check_time(time)
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def check_time(time):
    if len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time axis is short, not finite or not increasing")


def window(time, start, stop):
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(
            f"window {start:.4g} to {stop:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")


def resample(time, values, start, stop, points):
    """Sample a waveform on a uniform grid, linear between simulator points."""
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, time, values)


def fundamental(time, values, frequency, start, cycles, points_per_cycle=200):
    """Complex amplitude of the component at `frequency` over whole cycles from `start`.

    The magnitude is the peak amplitude of the sinusoid, so a cosine of amplitude
    A gives A with phase 0.
    """
    check_time(time)
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError("the fundamental needs a whole number of cycles")
    period = 1.0 / frequency
    stop = start + cycles * period
    window(time, start, stop)
    if not np.all(np.isfinite(values)):
        raise MeasureError("waveform holds non-finite samples")
    grid, samples = resample(time, values, start, stop, int(cycles * points_per_cycle))
    phase = 2 * math.pi * frequency * (grid - start)
    return 2.0 * np.mean(samples * np.exp(-1j * phase))


def average(time, values, start, stop):
    """Time average of a waveform between `start` and `stop` (trapezoidal)."""
    check_time(time)
    window(time, start, stop)
    if not np.all(np.isfinite(values)):
        raise MeasureError("waveform holds non-finite samples")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return np.trapezoid(samples, grid) / (stop - start)


def power_dbm(amplitude, resistance):
    """Power of a sinusoid of peak `amplitude` volts into `resistance` ohms, in dBm."""
    power = abs(amplitude) ** 2 / (2.0 * resistance)
    if power <= 0:
        raise MeasureError("no output power")
    return 10.0 * math.log10(power / 1e-3)


def pae_percent(output_w, input_w, supply_w):
    """Power-added efficiency in percent."""
    if supply_w <= 0:
        raise MeasureError("supply power must be positive")
    return 100.0 * (output_w - input_w) / supply_w


def device_peak(waves, devices):
    """Largest |Vds|, |Vgs| or |Vgd| over `devices`, given as (name, drain, gate, source).

    Returns the peak in volts and the name and term of the device that sets it.
    """
    if not devices:
        raise MeasureError("no devices to check")
    best = (-1.0, None, None)
    for name, drain, gate, source in devices:
        try:
            terms = {
                "vds": waves[drain] - waves[source],
                "vgs": waves[gate] - waves[source],
                "vgd": waves[gate] - waves[drain],
            }
        except KeyError as error:
            raise MeasureError(f"no waveform for net {error} of {name}") from error
        for term, values in terms.items():
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"non-finite {term} on {name}")
            peak = float(np.max(np.abs(values)))
            if peak > best[0]:
                best = (peak, name, term)
    return best


# Terminal pairs of a MOS device, as indices into (drain, gate, source, bulk)
TERMINAL_PAIRS = {"vds": (0, 2), "vgs": (1, 2), "vgd": (1, 0), "vbs": (3, 2), "vbd": (3, 0), "vbg": (3, 1)}


def terminal_peak(waves, nets):
    """Largest voltage across any pair of terminals of one device, its nets given as (drain, gate, source, bulk).

    Returns the peak in volts and the pair that sets it.
    """
    best = (-1.0, None)
    for pair, (first, second) in TERMINAL_PAIRS.items():
        try:
            values = waves[nets[first]] - waves[nets[second]]
        except KeyError as error:
            raise MeasureError(f"no waveform for net {error}") from error
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"non-finite {pair}")
        peak = float(np.max(np.abs(values)))
        if peak > best[0]:
            best = (peak, pair)
    return best


def device_stress(waves, devices, limit):
    """Each group's devices over `limit` volts across any pair of terminals, and its worst device.

    `devices` lists (group, name, drain, gate, source, bulk). Returns a dict by group, in the order in which the
    groups first appear, of (count over the limit, device count, peak, name, pair).
    """
    if not devices:
        raise MeasureError("no devices to check")
    groups = {}
    for group, name, *nets in devices:
        if len(nets) != 4:
            raise MeasureError(f"{name} does not have four terminals")
        try:
            peak, pair = terminal_peak(waves, nets)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        over, total, worst, worst_name, worst_pair = groups.get(group, (0, 0, -1.0, None, None))
        if peak > worst:
            worst, worst_name, worst_pair = peak, name, pair
        groups[group] = (over + (peak > limit), total + 1, worst, worst_name, worst_pair)
    return groups


def level_error_lsb(amplitudes):
    """Peak deviation from the endpoint line, in LSB of that line.

    `amplitudes` maps level to output amplitude and must hold the lowest and the
    highest level. Returns the peak error and the level where it occurs.
    """
    if len(amplitudes) < 3:
        raise MeasureError("the level error needs at least three levels")
    levels = sorted(amplitudes)
    low, high = levels[0], levels[-1]
    step = (amplitudes[high] - amplitudes[low]) / (high - low)
    if step <= 0:
        raise MeasureError("the transfer does not rise from the lowest to the highest level")
    worst = (0.0, low)
    for level in levels:
        line = amplitudes[low] + step * (level - low)
        error = (amplitudes[level] - line) / step
        if abs(error) > abs(worst[0]):
            worst = (error, level)
    return abs(worst[0]), worst[1]


def spread_percent(values):
    """Largest over smallest, less one, in percent."""
    values = list(values)
    if len(values) < 2:
        raise MeasureError("a spread needs at least two values")
    if min(values) <= 0:
        raise MeasureError("a spread needs positive values")
    return 100.0 * (max(values) / min(values) - 1.0)


def rising_edges(time, values, threshold):
    """Times at which a waveform rises through `threshold`, linear between samples."""
    above = values > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    return time[index] + (threshold - values[index]) * (time[index + 1] - time[index]) / (
        values[index + 1] - values[index])


def excursions(time, values, low, high, mid, until=math.inf):
    """Pulses of a waveform that rise above `low` before `until`.

    Each is (start, width at `mid`, peak); a pulse that never reaches `high`
    has a width of zero.
    """
    check_time(time)
    above = values > low
    edges = np.flatnonzero(np.diff(above.astype(int)))
    starts = [index + 1 for index in edges if above[index + 1] and time[index + 1] < until]
    found = []
    for first in starts:
        after = np.flatnonzero(~above[first:])
        if len(after) == 0:
            raise MeasureError(f"a pulse at {time[first]:.4g} s has not ended by the end of the run")
        last = first + after[0]
        segment = slice(first - 1, last + 1)
        peak = float(np.max(values[segment]))
        width = 0.0
        if peak >= high:
            seg_time, seg_values = time[segment], values[segment]
            crossings = np.flatnonzero(np.diff((seg_values > mid).astype(int)))
            if len(crossings) == 2:
                rise, fall = (
                    np.interp(mid, seg_values[index:index + 2][::step], seg_time[index:index + 2][::step])
                    for index, step in zip(crossings, (1, -1)))
                width = fall - rise
        found.append((float(time[first]), width, peak))
    return found


# A pulse is a stretch above half the supply. It is a whole carrier half-cycle when it reaches 90% of the
# supply and lasts 30% to 70% of the carrier period, measured at half the supply.
PULSE_LEVEL = 0.5
WHOLE_PEAK = 0.9
WHOLE_WIDTH = (0.3, 0.7)
FIRST_GAP = 1.25


def pulses(time, values, supply, start, stop):
    """(start, width at half the supply, peak) of the pulses of one output that begin between `start` and `stop`."""
    level = PULSE_LEVEL * supply
    return [pulse for pulse in excursions(time, values, level, WHOLE_PEAK * supply, level, stop) if pulse[0] >= start]


def count_cycles(time, values, supply, period, start, stop):
    """Whole carrier half-cycles and runt pulses of one output between `start` and `stop`.

    A pulse is a stretch above half the supply. It is whole when it reaches 90%
    of the supply and lasts 30% to 70% of the carrier period, and a runt
    otherwise. Ringing that stays below half the supply is not a pulse.
    """
    whole = 0
    runts = 0
    for _, width, peak in pulses(time, values, supply, start, stop):
        if peak >= WHOLE_PEAK * supply and WHOLE_WIDTH[0] * period <= width <= WHOLE_WIDTH[1] * period:
            whole += 1
        else:
            runts += 1
    return whole, runts


def pulse_margins(time, outputs, supply, frequency, windows):
    """How close the pulses of every output come to the bounds of a whole half-cycle.

    Returns the widest and the narrowest pulse in percent of the carrier period
    (whole: 30 to 70) and the lowest peak in percent of the supply (whole: 90 or
    more), over the pulses that begin inside the frame windows.
    """
    period = 1.0 / frequency
    widths, peaks = [], []
    for start, stop, _ in windows:
        for out_p, out_n in outputs.values():
            for values in (out_p, out_n):
                for _, width, peak in pulses(time, values, supply, start, stop):
                    widths.append(width)
                    peaks.append(peak)
    if not widths:
        raise MeasureError("no pulse inside the frame windows")
    return 100.0 * max(widths) / period, 100.0 * min(widths) / period, 100.0 * min(peaks) / supply


def classify_pulses(time, values, supply, period, stop):
    """Pulses of one output that begin before `stop`, each (start, width, peak, first).

    A pulse is first when no pulse of the same output ended within 1.25 carrier
    periods before it began, which marks the first half-cycle after a park or a
    reset release. In steady switching the gap is about half a period, after a
    runt about one period, and after a park of one cycle one and a half.
    """
    level = PULSE_LEVEL * supply
    found = []
    previous_end = -math.inf
    for start, width, peak in excursions(time, values, level, WHOLE_PEAK * supply, level, stop):
        found.append((start, width, peak, start - previous_end > FIRST_GAP * period))
        # A runt has no width at half the supply, so its start stands in for its end
        previous_end = start + width
    return found


def pulse_widths(time, outputs, supply, frequency, windows, exclude=()):
    """Widths of the steady and of the first pulses, in percent of the carrier period.

    Pulses are judged when they begin inside one of the frame windows, on every
    output of every way. A pulse that overlaps one of the `exclude` spans (start,
    stop) is left out, such as one cut short by an asynchronous reset. Returns
    two lists, steady widths and first widths; a runt counts with a width of zero.
    """
    if not windows:
        raise MeasureError("no frame windows to judge")
    period = 1.0 / frequency
    stop = max(window[1] for window in windows)
    steady, first = [], []
    for out_p, out_n in outputs.values():
        for values in (out_p, out_n):
            if not np.all(np.isfinite(values)):
                raise MeasureError("an output holds non-finite samples")
            for start, width, _, is_first in classify_pulses(time, values, supply, period, stop):
                if not any(low <= start < high for low, high, _ in windows):
                    continue
                end = start + max(width, period / 2)
                if any(start < high and end > low for low, high in exclude):
                    continue
                (first if is_first else steady).append(100.0 * width / period)
    if not steady:
        raise MeasureError("no steady pulse inside the frame windows")
    if not first:
        raise MeasureError("no first pulse after a park inside the frame windows")
    return steady, first


def cycle_errors(time, outputs, supply, frequency, windows, expected):
    """Carrier cycles away from the expected count, plus runt pulses.

    `outputs` maps each way to its (out_p, out_n) waveforms, `windows` is a list
    of (start, stop, code) spans of exactly one frame each, and `expected(code)`
    gives the cycles a frame for every way.
    """
    if not windows:
        raise MeasureError("no frame windows to count")
    period = 1.0 / frequency
    errors = 0
    report = []
    for start, stop, code in windows:
        window(time, start, stop)
        counts = expected(code)
        if len(counts) != len(outputs):
            raise MeasureError("expected counts do not cover every way")
        for way, (out_p, out_n) in sorted(outputs.items()):
            whole_p, runts_p = count_cycles(time, out_p, supply, period, start, stop)
            whole_n, runts_n = count_cycles(time, out_n, supply, period, start, stop)
            way_errors = abs(whole_p - counts[way]) + abs(whole_n - counts[way]) + runts_p + runts_n
            errors += way_errors
            report.append((start, code, way, whole_p, whole_n, runts_p + runts_n, counts[way]))
    return errors, report


def falling_edges(time, values, threshold):
    """Times at which a waveform falls through `threshold`, linear between samples."""
    return rising_edges(time, -values, -threshold)


def retime_margins(time, data, clock, threshold, setup, hold):
    """Least setup and hold margin of a flop that captures `data` on the rising edges of `clock`.

    Each data edge is held against the first clock edge after it (setup) and the last one before it (hold), less
    the flop's own setup and hold requirement. Data edges with no clock edge on a side count on the other side only.
    """
    check_time(time)
    if not (np.all(np.isfinite(data)) and np.all(np.isfinite(clock))):
        raise MeasureError("waveform holds non-finite samples")
    edges = np.sort(np.concatenate((rising_edges(time, data, threshold), falling_edges(time, data, threshold))))
    captures = rising_edges(time, clock, threshold)
    if len(edges) == 0:
        raise MeasureError("the data never changes")
    if len(captures) == 0:
        raise MeasureError("the clock never rises")
    setups = [captures[captures > edge][0] - edge - setup for edge in edges if np.any(captures > edge)]
    holds = [edge - captures[captures <= edge][-1] - hold for edge in edges if np.any(captures <= edge)]
    if not setups or not holds:
        raise MeasureError("no data edge lies between two clock edges")
    return min(setups), min(holds)


def clock_delays(time, reference, delayed, threshold):
    """Delay to each rising edge of `delayed` from the last rising edge of `reference` before it."""
    check_time(time)
    starts = rising_edges(time, reference, threshold)
    ends = rising_edges(time, delayed, threshold)
    delays = [end - starts[starts < end][-1] for end in ends if np.any(starts < end)]
    if not delays:
        raise MeasureError("the delayed clock never follows the reference")
    return delays
