# Figures of the whole-circuit benches

import argparse
import csv
import os
import re
import sys

import numpy as np

from benches import flow, measure
from benches.measure import MeasureError
from benches.raw import read_raw
from model import coding, transfer

FREQUENCY = 2.0e9
PERIOD = 1.0 / FREQUENCY
FRAME_CYCLES = coding.SLOTS * coding.CYCLES_PER_SLOT
LOAD_OHM = 25.0
WAYS = range(coding.WAYS)
CORE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "core.spice")
RETIME = os.path.join(os.path.dirname(os.path.abspath(__file__)), "retime_flop.csv")
RETIME_FIELDS = ("corner", "capture_min_ns", "capture_max_ns", "setup_ns", "hold_ns", "load_ff")


def supply(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"the raw file has no vector {name}") from None


def frames(time, waves, vdd):
    """Rising edges of the frame output and the code sampled with each."""
    rises = measure.rising_edges(time, vector(waves, "v(frame)"), vdd / 2)
    if len(rises) == 0:
        raise MeasureError("the frame output never rises")
    codes = []
    for rise in rises:
        sample = rise - 0.2e-9
        bits = [np.interp(sample, time, vector(waves, f"v(code{bit})")) > vdd / 2 for bit in range(5)]
        codes.append(sum(1 << bit for bit, high in enumerate(bits) if high))
    return rises, codes


def latency(time, waves, rises, vpa):
    """Frame output rise to the first output half-cycle of that frame, from the first active frame."""
    first = min((edges[0] for edges in (measure.rising_edges(time, vector(waves, f"v(out{way}_p)"), vpa / 2)
                                        for way in WAYS) if len(edges)), default=None)
    if first is None:
        raise MeasureError("no output ever rises")
    before = rises[rises < first]
    if len(before) == 0:
        raise MeasureError("an output rises before the first frame")
    # The first half-cycle comes half a slot, one pipeline cycle and the driver delay after the frame output,
    # so anything past one and a half slots means the frames and outputs are misaligned.
    delay = first - before[-1]
    if not 0 < delay < 1.5 * coding.CYCLES_PER_SLOT * PERIOD:
        raise MeasureError(f"frame to output delay of {delay * 1e9:.3f} ns is over one and a half slots")
    return delay


def frame_windows(time, waves, vdd, vpa):
    """Whole-frame windows at the outputs, each (start, stop, code), with the last one cut at the run's end."""
    rises, codes = frames(time, waves, vdd)
    delay = latency(time, waves, rises, vpa)
    windows = []
    for rise, code in zip(rises, codes):
        start = rise + delay - PERIOD / 4
        windows.append((start, start + FRAME_CYCLES * PERIOD, code))
    return windows


def complete(windows, time):
    return [window for window in windows if window[1] <= time[-1]]


def powers(time, waves, vdd, vpa, start, cycles):
    """Output fundamental and the powers over whole carrier cycles: output, vdd, vpa and carrier input, in W."""
    stop = start + cycles * PERIOD
    output = measure.fundamental(time, vector(waves, "v(lp)") - vector(waves, "v(ln)"), FREQUENCY, start, cycles)
    pout_w = abs(output) ** 2 / (2 * LOAD_OHM)
    pvdd_w = -vdd * measure.average(time, vector(waves, "i(vvdd)"), start, stop)
    pvpa_w = -vpa * measure.average(time, vector(waves, "i(vvpa)"), start, stop)
    pin_w = sum(measure.average(time, -vector(waves, f"v(rf_{side})") * vector(waves, f"i(vrf_{side})"), start, stop)
                for side in "pn")
    return output, pout_w, pvdd_w, pvpa_w, pin_w


def fullscale(args):
    time, waves = read_raw("fullscale.raw")
    vdd, vpa = supply("vdd"), supply("vpa")
    start, cycles = args.start * 1e-9, args.cycles

    print(f"measuring {cycles} carrier cycles from {start * 1e9:.1f} ns")
    output, pout_w, pvdd_w, pvpa_w, pin_w = powers(time, waves, vdd, vpa, start, cycles)
    process = os.environ.get("SIGNOFF_PROCESS")
    try:
        pencoder_w = flow.encoder_power_mw(process) * 1e-3
    except flow.FlowError as error:
        raise MeasureError(f"no encoder power: {error}") from None
    ptotal_w = pvdd_w + pvpa_w + pencoder_w

    print(f"note: the encoder runs in co-simulation and draws no supply current here, so its power at code 18 "
          f"({pencoder_w * 1e3:.3f} mW) is added to ptotal_mw and pae_pct from the routed encoder's power analysis "
          f"with the {flow.LIB_CORNERS[process]} Liberty and the activity of its routed netlist at code 18 (make flow)")
    print(f"pout_dbm = {measure.power_dbm(abs(output), LOAD_OHM):.3f}")
    print(f"pae_pct = {measure.pae_percent(pout_w, pin_w, ptotal_w):.2f}")
    print(f"ptotal_mw = {ptotal_w * 1e3:.2f}")
    print(f"pvdd_mw = {pvdd_w * 1e3:.2f}")
    print(f"pvpa_mw = {pvpa_w * 1e3:.2f}")
    print(f"pin_mw = {pin_w * 1e3:.3f}")
    print(f"pencoder_mw = {pencoder_w * 1e3:.3f}")


def output_devices(netlist, subckt="output_stage"):
    """MOS devices of the output stage whose drain or source is an output port."""
    ports, lines = subckt_lines(netlist, subckt)
    outputs = {port for port in ports if port.startswith("out")}
    devices = []
    for parts in lines:
        if parts[0][0].lower() == "x" and len(parts) > 5 and parts[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source = parts[1:4]
            if drain in outputs or source in outputs:
                devices.append((parts[0], drain, gate, source))
    if not devices:
        raise MeasureError(f"no output devices found in {subckt}")
    return ports, devices


def core_text(path=CORE):
    try:
        return re.sub(r"\n\+", " ", open(path).read())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def stage_probes(ports, text, prefix="xdut.xcore."):
    """Probe name of each output-stage port, from the core's instance of the stage."""
    core = re.search(r"^\.subckt\s+core\s+(.*?)$", text, re.M | re.I)
    instance = re.search(r"^xout\s+(.*?)\s+output_stage\s*$", text, re.M | re.I)
    if not core or not instance:
        raise MeasureError("the core has no output_stage instance")
    nets = instance.group(1).split()
    if len(nets) != len(ports):
        raise MeasureError(f"the core connects {len(nets)} nets to the {len(ports)} ports of output_stage")
    core_ports = set(core.group(1).split())
    # Core ports reach the bench under the same names
    return {port: net if net in core_ports else prefix + net for port, net in zip(ports, nets)}


def wiring_ohms(text, name, temp=27.0):
    """Value of the core's resistor `name` at `temp` C, a number or a parameter, with its tc1 if it has one."""
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)(.*)$", text, re.M | re.I)
    if not match:
        raise MeasureError(f"the core has no resistor {name}")
    value = match.group(1).strip("{}")
    params = dict(re.findall(r"(\w+)\s*=\s*([-+.\deE]+)", " ".join(re.findall(r"^\.param\s+(.*)$", text, re.M))))
    coefficient = re.search(r"\btc1\s*=\s*(\S+)", match.group(2), re.I)
    try:
        ohms = float(params.get(value, value))
        slope = float(coefficient.group(1)) if coefficient else 0.0
    except ValueError:
        raise MeasureError(f"unparsed value of {name}: {match.group(0)}") from None
    # ngspice's nominal temperature is 27 C
    return ohms * (1 + slope * (temp - 27.0))


# Device groups of the macro, by the cell that holds the device. In the output stage a device with its drain or
# source on an output is an output device, and the rest are its last driver stages.
CELL_GROUPS = {"predriver": "predriver", "gate": "gate", "squarer": "squarer", "core": "decoupling",
               "sg13g2_buf_2": "buffer", "sg13g2_buf_4": "buffer"}
GROUP_NAMES = {"output": "output devices", "driver": "last driver stages", "predriver": "predrivers",
               "gate": "gates", "squarer": "squarer", "decoupling": "decoupling", "buffer": "encoder buffers"}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE_MODELS = ("rsil", "rhigh", "rppd", "cap_cmim")
DEVICE_LIMIT_V = 1.4
SPICE_LEVELS = ("triad", "core", "way")


def subckt_table(text):
    """Every subcircuit of a netlist, by lower-case name: (ports, element lines split into words)."""
    text = re.sub(r"\n\+", " ", text)
    table = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I):
        lines = [line.split() for line in match.group(3).splitlines()
                 if line.strip() and not line.lstrip().startswith("*")]
        name = match.group(1).lower()
        if name in table:
            raise MeasureError(f"subcircuit {name} is defined twice")
        table[name] = ([port.lower() for port in match.group(2).split()], lines)
    return table


def instance_parts(parts):
    """Nodes and cell of an X instance: the words before the first parameter, the last of them naming the cell."""
    words = parts[1:]
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if end < 2:
        raise MeasureError(f"unparsed instance: {' '.join(parts)}")
    return [node.lower() for node in words[:end - 1]], words[end - 1].lower()


def flatten(table, cell, prefix, nets, group, devices):
    ports, lines = table[cell]
    local = dict(zip(ports, nets))

    def probe(node):
        if node == "0":
            return "0"
        return local.get(node, prefix + node)

    for parts in lines:
        if parts[0][0].lower() != "x":
            continue
        nodes, model = instance_parts(parts)
        name = prefix + parts[0].lower()
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise MeasureError(f"{name} does not have four terminals")
            terminals = [probe(node) for node in nodes]
            if cell == "output_stage":
                kind = "output" if {nodes[0], nodes[2]} & {port for port in ports if port.startswith("out")} else "driver"
            else:
                kind = group
            if kind is None:
                raise MeasureError(f"{name} is in {cell}, which belongs to no device group")
            devices.append((kind, name, *terminals))
        elif model in table:
            if len(nodes) != len(table[model][0]):
                raise MeasureError(f"{name} connects {len(nodes)} nets to the {len(table[model][0])} ports of {model}")
            flatten(table, model, name + ".", [probe(node) for node in nodes], CELL_GROUPS.get(model), devices)
        elif model not in PASSIVE_MODELS:
            raise MeasureError(f"{name} is an instance of {model}, which no netlist defines")


def macro_devices(netlist, levels=None, harness=None, instance="xdut"):
    """Every MOS device of the macro as (group, name, drain, gate, source, bulk), each net as the bench saves it.

    The leaf cells come from `netlist` (the cells.spice that signoff writes into the run folder) and the levels
    above them from spice/; the macro's instance `instance` in the bench harness names the nets at its ports.
    """
    root = os.path.join(os.path.dirname(CORE), "..")
    if levels is None:
        levels = [os.path.join(root, "spice", f"{level}.spice") for level in SPICE_LEVELS]
    try:
        texts = [open(path).read() for path in [netlist, *levels]]
        bench = open(harness or os.path.join(root, "benches", "harness.spice")).read()
    except OSError as error:
        raise MeasureError(f"cannot read a netlist: {error}") from error
    table = {}
    for text in texts:
        for name, cell in subckt_table(text).items():
            if name in table:
                raise MeasureError(f"subcircuit {name} is defined twice")
            table[name] = cell
    outside = re.sub(r"^\.subckt.*?^\.ends", "", re.sub(r"\n\+", " ", bench), flags=re.M | re.S | re.I)
    top = [line.split() for line in outside.splitlines() if line.split()[:1] == [instance]]
    if len(top) != 1:
        raise MeasureError(f"the harness holds no single instance {instance}")
    nodes, cell = instance_parts(top[0])
    if cell not in table or len(nodes) != len(table[cell][0]):
        raise MeasureError(f"instance {instance} does not match a subcircuit {cell}")
    devices = []
    flatten(table, cell, instance + ".", nodes, None, devices)
    if not devices:
        raise MeasureError(f"no MOS devices under {instance}")
    return devices


def save_lines(devices, width=100):
    """.save lines for every net of `devices`."""
    nets = sorted({net for _, _, *terminals in devices for net in terminals} - {"0"})
    lines, line = [], ".save"
    for net in nets:
        word = f" v({net})"
        if len(line) + len(word) > width:
            lines.append(line)
            line = "+"
        line += word
    return lines + [line]


def unpark_edges(time, gate, threshold, period=PERIOD):
    """Falls of a way's P-side bridge gate that end a park of more than a carrier cycle."""
    falls = measure.rising_edges(time, -gate, -threshold)
    # A gate that starts low was in an active cycle at the start, which counts as a fall
    if gate[0] < threshold:
        falls = np.concatenate(([time[0]], falls))
    if len(falls) == 0:
        raise MeasureError("the bridge gate never falls")
    previous = np.concatenate(([-np.inf], falls[:-1]))
    edges = falls[falls - previous > 1.5 * period]
    return edges[edges > time[0]]


def rail_excursion(time, outputs):
    """Largest excursion of any output below its low rail and above its high rail.

    outputs maps a name to (values, low rail, high rail), each rail a waveform.
    Returns (below, name, time) and (above, name, time), in volts and seconds.
    """
    if not outputs:
        raise MeasureError("no outputs to check")
    below = above = (-np.inf, None, None)
    for name, (values, low, high) in outputs.items():
        for sign, trace in ((-1, values - low), (1, values - high)):
            excess = sign * trace
            index = int(np.argmax(excess))
            if not np.isfinite(excess[index]):
                raise MeasureError(f"non-finite output {name}")
            entry = (float(excess[index]), name, float(time[index]))
            if sign < 0 and entry[0] > below[0]:
                below = entry
            if sign > 0 and entry[0] > above[0]:
                above = entry
    return below, above


def stress_stretches(time, windows, unparks):
    """Masks of the stress run's three stretches, by row: l18, l14 and unpark.

    The un-park stretch is each way's first carrier cycle after its own park, from a quarter period before its
    P-side bridge gate falls (`unparks` maps each way to those falls), whether the other ways ran through the park
    or not. The l = 18 and l = 14 stretches are the rest of the frames at that level, a park frame counting with
    the level before it; the last frame runs to the end of the run.
    """
    def span_mask(spans):
        mask = np.zeros(len(time), dtype=bool)
        for start, stop in spans:
            mask |= (time >= start) & (time <= stop)
        return mask

    levels = {18: [], 14: []}
    previous = 0
    for index, (start, stop, code) in enumerate(windows):
        if index == len(windows) - 1:
            stop = time[-1]
        level = code if code > 0 else previous
        if level in levels:
            levels[level].append((start, min(stop, time[-1])))
        previous = code
    unpark = span_mask([(edge - PERIOD / 4, edge + PERIOD) for edges in unparks.values() for edge in edges])
    masks = {"l18": span_mask(levels[18]) & ~unpark, "l14": span_mask(levels[14]) & ~unpark, "unpark": unpark}
    for name, mask in masks.items():
        if not mask.any():
            raise MeasureError(f"the run has no stretch for vpeak_{name}")
    return masks


def stress(args):
    time, waves = read_raw("stress.raw")
    vdd, vpa = supply("vdd"), supply("vpa")
    ports, devices = output_devices(args.netlist)
    probes = stage_probes(ports, core_text())
    print(f"judging {len(devices)} output devices")

    def probe(net):
        return vector(waves, f"v({probes.get(net, 'xdut.xcore.xout.' + net)})")

    nets = {net: probe(net) for _, drain, gate, source in devices for net in (drain, gate, source)}

    windows = frame_windows(time, waves, vdd, vpa)
    unparks = {way: unpark_edges(time, probe(f"g{way}p"), vpa / 2) for way in WAYS}
    for way, edges in unparks.items():
        print(f"way {way} un-parks at {', '.join(f'{edge * 1e9:.2f}' for edge in edges)} ns")
    for name, mask in stress_stretches(time, windows, unparks).items():
        peak, device, term = measure.device_peak({net: values[mask] for net, values in nets.items()}, devices)
        print(f"vpeak_{name}_v = {peak:.4f}")
        print(f"worst {name}: {term} of {device}")

    # Primary current at each un-park, positive against the rising output
    for way in WAYS:
        current = vector(waves, f"i(l.xbalun.xt{way}.lpri)")
        peak = float(np.max(np.abs(current)))
        edges = unparks[way]
        if len(edges) == 0:
            raise MeasureError(f"way {way} never un-parks")
        n_falls = measure.rising_edges(time, -probe(f"g{way}n"), -vpa / 2)
        shares = []
        for edge in edges:
            later = n_falls[n_falls > edge]
            if len(later) == 0:
                raise MeasureError(f"way {way} has no N edge after its un-park at {edge * 1e9:.3f} ns")
            shares.append((edge, np.interp(edge, time, current) / peak, -np.interp(later[0], time, current) / peak))
        listed = ", ".join(f"{edge * 1e9:.2f} ns {p_share:+.2f} {n_share:+.2f}" for edge, p_share, n_share in shares)
        print(f"way {way} un-park current as a share of its {peak * 1e3:.1f} mA peak, at the P edge and the first N edge: "
              f"{listed}")
        print(f"unpark_share_way{way} = {max(max(p_share, n_share) for _, p_share, n_share in shares):.3f}")

    # Outputs past their own way's rails anywhere in the run
    outputs = {f"out{way}_{side}": (probe(f"out{way}_{side}"), probe(f"vss{way}"), probe(f"vpa{way}"))
               for way in WAYS for side in "pn"}
    (below, low_name, low_time), (above, high_name, high_time) = rail_excursion(time, outputs)
    print(f"excursion_below_vss_v = {below:.4f}")
    print(f"worst below vss: {low_name} at {low_time * 1e9:.3f} ns")
    print(f"excursion_above_vpa_v = {above:.4f}")
    print(f"worst above vpa: {high_name} at {high_time * 1e9:.3f} ns")

    # Every device of the macro over the whole run
    macro = macro_devices(args.netlist)
    print(f"judging {len(macro)} devices of the macro across every pair of terminals")
    terminals = {net: np.zeros_like(time) if net == "0" else vector(waves, f"v({net})")
                 for _, _, *names in macro for net in names}
    groups = measure.device_stress(terminals, macro, DEVICE_LIMIT_V)
    missing = set(GROUP_NAMES) - set(groups)
    if missing:
        raise MeasureError(f"no devices in group {', '.join(sorted(missing))}")
    terminal_of = {name: names for _, name, *names in macro}
    for key, title in GROUP_NAMES.items():
        over, total, peak, name, pair = groups[key]
        drain, gate, source, bulk = terminal_of[name]
        print(f"{title}: {over} of {total} over {DEVICE_LIMIT_V} V, worst {peak:.4f} V, {pair} of {name} "
              f"(d {drain}, g {gate}, s {source}, b {bulk})")
        print(f"devices_over_{key} = {over}")
        print(f"vpeak_{key}_v = {peak:.4f}")
    print(f"devices_over = {sum(group[0] for group in groups.values())}")
    print(f"vpeak_devices_v = {max(group[2] for group in groups.values()):.4f}")

    print_pulse_widths(stress_pulse_widths(time, waves, vdd, vpa, windows))


def saves(args):
    print("\n".join(save_lines(macro_devices(args.netlist))))


def stress_pulse_widths(time, waves, vdd, vpa, windows):
    """Steady and first pulse widths of the stress run, leaving out the pulses that rst_n cuts short."""
    outputs = {way: (vector(waves, f"v(out{way}_p)"), vector(waves, f"v(out{way}_n)")) for way in WAYS}
    # The gates act on rst_n 0.6 to 0.8 ns after it falls, so a pulse in the next nanosecond may be cut
    falls = measure.rising_edges(time, -vector(waves, "v(rst_n)"), -vdd / 2)
    cut = [(fall, fall + 1e-9) for fall in falls]
    return measure.pulse_widths(time, outputs, vpa, FREQUENCY, complete(windows, time), exclude=cut)


def function(args):
    time, waves = read_raw("function.raw")
    vdd, vpa = supply("vdd"), supply("vpa")
    windows = complete(frame_windows(time, waves, vdd, vpa), time)
    if len(windows) < args.frames:
        raise MeasureError(f"{len(windows)} whole frames, {args.frames} expected")
    outputs = {way: (vector(waves, f"v(out{way}_p)"), vector(waves, f"v(out{way}_n)")) for way in WAYS}

    def expected(code):
        return [coding.CYCLES_PER_SLOT * count for count in coding.slot_counts(code)]

    errors, report = measure.cycle_errors(time, outputs, vpa, FREQUENCY, windows, expected)
    for start, code, way, whole_p, whole_n, runts, wanted in report:
        print(f"frame at {start * 1e9:.2f} ns, code {code}, way {way}: "
              f"{whole_p} P and {whole_n} N cycles of {wanted}, {runts} runts")
    print(f"cycle_errors = {errors}")

    print_pulse_widths(measure.pulse_widths(time, outputs, vpa, FREQUENCY, windows))

    # Lowest pulse peak, which shows how near the count is to a runt
    _, _, lowest = measure.pulse_margins(time, outputs, vpa, FREQUENCY, windows)
    print(f"lowest_peak_pct = {lowest:.2f}")

    # Retime flops: pwm at each gate's input against the flop's capturing clock edge, less its setup and hold
    (setup, hold), note = retime_requirement(os.environ.get("SIGNOFF_CORNER"))
    if note:
        print(f"note: {note}")
    slot_clk = vector(waves, "v(slot_clk)")
    margins, captures = [], []
    for way in WAYS:
        clock = vector(waves, f"v(xdut.xcore.xway{way}.xgate.flop_ck)")
        margins.append(measure.retime_margins(time, vector(waves, f"v(xdut.pwm{way})"), clock, vdd / 2, setup, hold))
        captures += measure.clock_delays(time, slot_clk, clock, vdd / 2)
    print(f"retime flop: setup {setup * 1e9:.4f} ns, hold {hold * 1e9:.4f} ns against its clock")
    print(f"retime_setup_ns = {min(margin for margin, _ in margins) * 1e9:.4f}")
    print(f"retime_hold_ns = {min(margin for _, margin in margins) * 1e9:.4f}")
    print(f"retime_capture_min_ns = {min(captures) * 1e9:.4f}")
    print(f"retime_capture_max_ns = {max(captures) * 1e9:.4f}")


def retime_requirement(corner, path=None):
    """Setup and hold of the gates' retime flop at `corner` in seconds, from its table, and a note when the table
    has no row for the corner and its largest values stand in."""
    path = RETIME if path is None else path
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != RETIME_FIELDS:
        raise MeasureError(f"{path}: unexpected header {reader.fieldnames}")
    rows = {}
    for row in reader:
        try:
            rows[row["corner"]] = (float(row["setup_ns"]) * 1e-9, float(row["hold_ns"]) * 1e-9)
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: garbled row for corner {row['corner']}") from None
    if not rows:
        raise MeasureError(f"{path} has no corners")
    if corner in rows:
        return rows[corner], None
    return ((max(setup for setup, _ in rows.values()), max(hold for _, hold in rows.values())),
            f"the retime flop table has no row for corner {corner}, so its largest setup and hold stand in")


def print_pulse_widths(widths):
    steady, first = widths
    print(f"judging {len(steady)} steady pulses and {len(first)} first pulses after a park")
    print(f"steady_widest_pct = {max(steady):.2f}")
    print(f"steady_narrowest_pct = {min(steady):.2f}")
    print(f"first_widest_pct = {max(first):.2f}")
    print(f"first_narrowest_pct = {min(first):.2f}")


def settled_window(time, waves, windows, level, settle_s, slots, vpa):
    """Start and length in carrier cycles of the reading of `level`: `slots` slots from `settle_s` after the
    level's first frame at the outputs.

    The level must last until the reading ends, and every slot read must hold exactly the ways that the code
    drives there, so that the reading is the frame's fundamental as the model has it.
    """
    slot_s = coding.CYCLES_PER_SLOT * PERIOD
    frames = [window for window in windows if window[2] == level]
    if not frames:
        raise MeasureError(f"the run has no frame at l = {level}")
    settle_slots = int(round(settle_s / slot_s))
    start = frames[0][0] + settle_slots * slot_s
    stop = start + slots * slot_s
    if stop > time[-1] or any(code != level for begin, end, code in windows if begin < stop and end > start):
        raise MeasureError(f"l = {level} does not last until the end of its reading at {stop * 1e9:.2f} ns")
    rises = [measure.rising_edges(time, vector(waves, f"v(out{way}_p)"), vpa / 2) for way in WAYS]
    for index in range(slots):
        slot = (settle_slots + index) % coding.SLOTS
        slot_start = start + index * slot_s
        for way in WAYS:
            count = int(((rises[way] >= slot_start) & (rises[way] < slot_start + slot_s)).sum())
            wanted = coding.CYCLES_PER_SLOT if coding.way_on(level, way, slot) else 0
            if count != wanted:
                raise MeasureError(f"l = {level}, slot {slot}: way {way} drives {count} cycles, the code {wanted}")
    return start, slots * coding.CYCLES_PER_SLOT


def settled_levels(time, waves, vdd, vpa, levels, settle_s, slots):
    """Each of `levels` read once it has settled: (code, fundamental against time zero, pout, pvdd, pvpa, pin),
    powers in W, with `slots` giving the slots read at each level."""
    windows = frame_windows(time, waves, vdd, vpa)
    found = []
    for level in levels:
        start, cycles = settled_window(time, waves, windows, level, settle_s, slots[level], vpa)
        output, pout_w, pvdd_w, pvpa_w, pin_w = powers(time, waves, vdd, vpa, start, cycles)
        print(f"level {level}: read {start * 1e9:.2f} to {(start + cycles * PERIOD) * 1e9:.2f} ns, "
              f"{settle_s * 1e9:.2f} ns after its first frame")
        found.append((level, output * np.exp(-2j * np.pi * FREQUENCY * start), pout_w, pvdd_w, pvpa_w, pin_w))
    return found


def print_frame(code, output, pout_w, pvdd_w, pvpa_w, pin_w):
    # PAE is printed on the record only; at code 0 there is no output to rate
    pae = f"{measure.pae_percent(pout_w, pin_w, pvdd_w + pvpa_w):.2f}%" if code else "none"
    print(f"code {code}: fundamental {abs(output) * 1e3:.2f} mV, phase {np.angle(output, deg=True):.2f} deg, "
          f"pvdd {pvdd_w * 1e3:.2f} mW, pvpa {pvpa_w * 1e3:.2f} mW, pae {pae}")


def subckt_lines(netlist, subckt):
    try:
        return transfer.subckt(open(netlist).read(), subckt)
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error}") from error
    except transfer.ModelError:
        raise MeasureError(f"{netlist} has no subcircuit {subckt}") from None


def park(args):
    time, waves = read_raw("park.raw")
    start = args.start * 1e-9
    window = time >= start
    if not np.any(window):
        raise MeasureError(f"the run ends before {args.start:.1f} ns")
    case = args.case
    out_max = max(float(np.max(vector(waves, f"v({case}{way}_{side})")[window])) for way in WAYS for side in "pn")
    supply_node = vector(waves, f"v(x{case}.vpa)")
    text = core_text()
    current = sum((supply_node - vector(waves, f"v(x{case}.xdut.xcore.vpa{way})")) / wiring_ohms(text, f"rwire_vpa{way}", supply("temp"))
                  for way in WAYS)
    print(f"out_v = {out_max:.4f}")
    print(f"ibridge_ua = {abs(measure.average(time, current, start, time[-1])) * 1e6:.3f}")
    print(f"ibridge_peak_ma = {np.max(np.abs(current)) * 1e3:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the whole-circuit benches")
    commands = parser.add_subparsers(dest="bench", required=True)
    command = commands.add_parser("fullscale")
    command.add_argument("--start", type=float, default=12.0, help="window start in ns")
    command.add_argument("--cycles", type=int, default=24)
    command = commands.add_parser("stress")
    command.add_argument("--netlist", default="cells.spice")
    command = commands.add_parser("saves", help="print the .save lines of every device net of the macro")
    command.add_argument("--netlist", default="cells.spice")
    command = commands.add_parser("function")
    command.add_argument("--frames", type=int, default=3)
    command = commands.add_parser("park")
    command.add_argument("case", choices=["ramp", "stop"])
    command.add_argument("--start", type=float, required=True, help="judged from here to the end, in ns")
    args = parser.parse_args(argv)
    try:
        os.chdir(os.environ.get("SIGNOFF_DIR", "."))
        {"fullscale": fullscale, "stress": stress, "function": function, "park": park, "saves": saves}[args.bench](args)
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
