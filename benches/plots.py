# Datasheet plots

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from benches import twotone
from model import coding, transfer

DOC = Path(__file__).resolve().parent.parent / "doc"
SWEEP_CORNER = "tt"
SIZE_IN = (6.4, 4.0)
DPI = 100
FLOOR_DB = -60.0

NUMBER = r"[-+]?\d+(?:\.\d+)?"
SWEEP_LINE = re.compile(rf"code (\d+): fundamental ({NUMBER}) mV, phase ({NUMBER}) deg, "
                        rf"pvdd ({NUMBER}) mW, pvpa ({NUMBER}) mW, pae (?:({NUMBER})%|none)")
TRANSFER_LINE = re.compile(rf"model transfer (\d+): ({NUMBER}) mV at ({NUMBER}) deg")


class PlotError(ValueError):
    pass


@dataclass(frozen=True)
class SweepPoint:
    fundamental_mv: float
    phase_deg: float
    pvdd_mw: float
    pvpa_mw: float
    pae_pct: float | None

    @property
    def supply_mw(self):
        return self.pvdd_mw + self.pvpa_mw


def read_log(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    print(f"read {path}")
    return text


def tagged(text, prefix, pattern, source):
    """Every line that begins with `prefix`, each of which must match `pattern` whole."""
    matches = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(prefix):
            match = pattern.fullmatch(line.strip())
            if not match:
                raise PlotError(f"{source}, line {number}: unparsed {line.strip()!r}")
            matches.append(match)
    return matches


def finished(text, figure, source):
    if not re.search(rf"^{figure} = {NUMBER}$", text, re.M):
        raise PlotError(f"{source} has no {figure} line, so its bench did not finish")


def sweep_points(text, source="the sweep log"):
    """Point of each swept code, from the sweep's post-processing log."""
    points = {}
    for match in tagged(text, "code ", SWEEP_LINE, source):
        code = int(match.group(1))
        if code in points or code > coding.LEVELS:
            raise PlotError(f"{source}: code {code} is repeated or out of range")
        pae = match.group(6)
        if pae is None and code != 0:
            raise PlotError(f"{source}: code {code} has no PAE")
        points[code] = SweepPoint(*(float(match.group(group)) for group in range(2, 6)),
                                  float(pae) if pae is not None else None)
    finished(text, "level_error_lsb", source)

    # Ends of the endpoint line
    for code in (0, coding.LEVELS):
        if code not in points:
            raise PlotError(f"{source} has no line for code {code}")
    return dict(sorted(points.items()))


def model_transfer(text, source="the model log"):
    """Fundamental in mV at every level, from the model bench's log."""
    levels = {}
    for match in tagged(text, "model transfer ", TRANSFER_LINE, source):
        level = int(match.group(1))
        if level in levels or level > coding.LEVELS:
            raise PlotError(f"{source}: level {level} is repeated or out of range")
        levels[level] = float(match.group(2))
    missing = sorted(set(range(coding.LEVELS + 1)) - set(levels))
    if missing:
        raise PlotError(f"{source} has no model transfer at levels {', '.join(map(str, missing))}")
    finished(text, "error_db", source)
    return dict(sorted(levels.items()))


def inband_pct(text, source="the two-tone log"):
    match = re.search(rf"^inband_pct = ({NUMBER})$", text, re.M)
    if not match:
        raise PlotError(f"{source} has no inband_pct line")
    return float(match.group(1))


def corner_folders(output, bench):
    """Each corner's run folder of a bench, typical first."""
    folder = Path(output) / "spec" / bench
    corners = sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not corners:
        raise PlotError(f"{folder} holds no run of the {bench} bench")
    corners.sort(key=lambda corner: corner != "tt")
    return {corner: folder / corner for corner in corners}


def two_tone_spectrum():
    """The two-tone bench's record on its ideal equal ways, as line offsets and shares of the total."""
    balun = transfer.read_balun()
    way = transfer.Way(twotone.SOURCE_V, twotone.LOOP_OHM, twotone.LOOP_OHM)
    stage = transfer.Stage([way] * coding.WAYS, balun)
    frames = twotone.envelope_frames(twotone.SPACING_HZ, twotone.PERIODS)
    samples = np.cos(math.pi * twotone.SPACING_HZ * twotone.FRAME_S * np.arange(frames))
    codes, signs = twotone.encode(samples)
    offsets, shares = twotone.spectrum(twotone.slot_stream(stage, codes, signs), twotone.SLOT_S)
    order = np.argsort(offsets)
    return offsets[order], shares[order]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({Path(path).stat().st_size / 1024:.0f} kB)")


def transfer_plot(points, transfers, path):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for corner, levels in transfers.items():
        axes.plot(list(levels), list(levels.values()), linewidth=1, label=f"model, {corner}")

    # Sweep points and their endpoint line
    codes = list(points)
    values = [point.fundamental_mv for point in points.values()]
    axes.plot([codes[0], codes[-1]], [values[0], values[-1]], "k--", linewidth=0.8,
              label="endpoint line, transistors")
    axes.plot(codes, values, "ko", markersize=4, label=f"transistors, {SWEEP_CORNER}")

    axes.set_xlabel("level code l")
    axes.set_ylabel("output fundamental (mV)")
    axes.set_xticks(range(0, coding.LEVELS + 1, 2))
    axes.set_xlim(-0.5, coding.LEVELS + 0.5)
    axes.grid(linewidth=0.3)
    axes.legend(loc="upper left", fontsize="small")
    axes.set_title(f"Level transfer: transistors at {SWEEP_CORNER}, model at {', '.join(transfers)}",
                   fontsize="medium")
    save(figure, path)


def pae_plot(points, path):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    rated = {code: point.pae_pct for code, point in points.items() if point.pae_pct is not None}
    first = axes.plot(list(rated), list(rated.values()), "o-", color="tab:blue", linewidth=1, markersize=4,
                      label="PAE")
    axes.set_xlabel("level code l")
    axes.set_ylabel("PAE (%)")
    axes.set_xticks(range(0, coding.LEVELS + 1, 2))
    axes.set_xlim(-0.5, coding.LEVELS + 0.5)
    axes.set_ylim(bottom=0)
    axes.grid(linewidth=0.3)

    # Supply power on its own axis
    power = axes.twinx()
    second = power.plot(list(points), [point.supply_mw for point in points.values()], "s--", color="tab:red",
                        linewidth=1, markersize=4, label="supply power, vdd plus vpa")
    power.set_ylabel("supply power, vdd plus vpa (mW)")
    power.set_ylim(bottom=0)

    lines = first + second
    axes.legend(lines, [line.get_label() for line in lines], loc="upper left", fontsize="small")
    axes.set_title(f"PAE and supply power: transistors at {SWEEP_CORNER}", fontsize="medium")
    save(figure, path)


def spectrum_plot(offsets, shares, share_pct, path):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    band_mhz = twotone.BAND_HZ / 1e6
    axes.axvspan(-band_mhz, band_mhz, color="tab:green", alpha=0.25, linewidth=0,
                 label=f"signal band, {band_mhz:.2f} MHz each side")

    # Lines under the floor, most of them exactly zero, are left off
    shown = shares > 10 ** (FLOOR_DB / 10)
    axes.vlines(offsets[shown] / 1e6, FLOOR_DB, 10 * np.log10(shares[shown]), color="tab:blue", linewidth=1)

    span_mhz = 1 / (2 * twotone.SLOT_S) / 1e6
    axes.set_xlim(-span_mhz, span_mhz)
    axes.set_ylim(FLOOR_DB, 5)
    axes.set_xlabel("offset from the carrier (MHz)")
    axes.set_ylabel("power relative to the total (dB)")
    axes.grid(linewidth=0.3)
    axes.legend(loc="upper right", fontsize="small")
    axes.set_title(f"Two-tone spectrum: model, ideal equal ways ({share_pct:.1f}% in band)", fontsize="medium")
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the benches' logs in a sign-off output folder")
    parser.add_argument("output", type=Path, help="sign-off output folder, such as build/signoff/triad")
    parser.add_argument("--to", type=Path, default=DOC, help="folder for the PNG files (doc)")
    args = parser.parse_args(argv)
    try:
        if not args.output.is_dir():
            raise PlotError(f"{args.output} is not a folder")

        # Read every value before writing any plot
        sweep_log = args.output / "spec" / "sweep" / SWEEP_CORNER / "command.log"
        points = sweep_points(read_log(sweep_log), str(sweep_log))
        transfers = {}
        for corner, folder in corner_folders(args.output, "model").items():
            transfers[corner] = model_transfer(read_log(folder / "command.log"), str(folder / "command.log"))
        two_tone_runs = corner_folders(args.output, "twotone")
        if len(two_tone_runs) != 1:
            raise PlotError(f"the two-tone bench ran {len(two_tone_runs)} times, once expected")
        two_tone_log = next(iter(two_tone_runs.values())) / "command.log"
        printed_pct = inband_pct(read_log(two_tone_log), str(two_tone_log))

        # Check the spectrum against the figure that the bench printed, to its three decimals
        offsets, shares = two_tone_spectrum()
        share_pct = 100 * float(np.sum(shares[np.abs(offsets) <= twotone.BAND_HZ * (1 + 1e-9)]))
        if abs(share_pct - printed_pct) > 0.001:
            raise PlotError(f"the spectrum holds {share_pct:.3f}% in band, the two-tone bench printed {printed_pct}")

        args.to.mkdir(parents=True, exist_ok=True)
        transfer_plot(points, transfers, args.to / "transfer.png")
        pae_plot(points, args.to / "pae_level.png")
        spectrum_plot(offsets, shares, share_pct, args.to / "twotone_spectrum.png")
    except (PlotError, transfer.ModelError, twotone.TwoToneError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
