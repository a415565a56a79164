# Tests of the datasheet plots' log parsing

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import plots, twotone

CASES = Path(__file__).resolve().parent.parent.parent / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_the_sweep_log_gives_its_points():
    points = plots.sweep_points(case("plots_sweep.log"))
    assert list(points) == [0, 1, 2, 6, 9, 12, 14, 17, 18]
    assert points[12].fundamental_mv == pytest.approx(1184.88)
    assert points[12].phase_deg == pytest.approx(45.99)
    assert points[12].supply_mw == pytest.approx(32.66 + 112.26)
    assert points[12].pae_pct == pytest.approx(19.36)
    assert points[0].pae_pct is None
    assert points[18].fundamental_mv == pytest.approx(1784.47)


def test_a_sweep_without_full_scale_fails():
    with pytest.raises(plots.PlotError, match="code 18"):
        plots.sweep_points(case("plots_sweep_no_full_scale.log"))


def test_a_garbled_sweep_number_fails():
    with pytest.raises(plots.PlotError, match="line 7"):
        plots.sweep_points(case("plots_sweep_garbled.log"))


def test_an_unfinished_sweep_fails():
    text = "\n".join(line for line in case("plots_sweep.log").splitlines() if not line.startswith("level_error"))
    with pytest.raises(plots.PlotError, match="did not finish"):
        plots.sweep_points(text)


@pytest.mark.parametrize("old, new", [("pae 19.36%", "pae none"), ("code 9:", "code 12:"), ("code 9:", "code 19:")])
def test_a_missing_pae_or_a_repeated_or_unknown_code_fails(old, new):
    with pytest.raises(plots.PlotError, match="code"):
        plots.sweep_points(case("plots_sweep.log").replace(old, new))


def test_the_model_log_gives_every_level():
    levels = plots.model_transfer(case("plots_model.log"))
    assert list(levels) == list(range(19))
    assert levels[7] == pytest.approx(689.50)
    assert levels[18] == pytest.approx(1773.00)
    assert levels[0] == 0


def test_a_model_log_without_a_level_fails():
    with pytest.raises(plots.PlotError, match="levels 12$"):
        plots.model_transfer(case("plots_model_no_level.log"))


def test_a_garbled_model_number_fails():
    with pytest.raises(plots.PlotError, match="nan mV"):
        plots.model_transfer(case("plots_model_garbled.log"))


def test_an_unfinished_model_run_fails():
    text = case("plots_model.log").replace("error_db = 0.0537", "")
    with pytest.raises(plots.PlotError, match="no error_db"):
        plots.model_transfer(text)


def test_the_two_tone_log_gives_its_share():
    assert plots.inband_pct(case("plots_twotone.log")) == pytest.approx(96.758)
    with pytest.raises(plots.PlotError):
        plots.inband_pct(case("plots_twotone.log").replace("96.758", "96,758"))


@pytest.mark.parametrize("offset", [3, -5])
def test_the_spectrum_puts_a_tone_on_its_own_line(offset):
    print(f"a tone {offset} lines from the carrier")
    count = 6 * 64
    stream = np.exp(2j * math.pi * offset * np.arange(count) / count)
    offsets, shares = twotone.spectrum(stream, twotone.SLOT_S)
    line = offset / (count * twotone.SLOT_S)
    held = np.sinc(line * twotone.SLOT_S) ** 2
    assert offsets[np.argmax(shares)] == pytest.approx(line)
    assert shares.max() == pytest.approx(held, rel=1e-9)
    assert shares.sum() == pytest.approx(held, rel=1e-9)


def signoff_folder(root, model_corners=("tt", "ss_cold"), model_case="plots_model.log"):
    """A sign-off output folder laid out as signoff leaves it, with the test logs."""
    spec = root / "spec"
    for bench, corner, log, name in [("sweep", "tt", "command.log", "plots_sweep.log"),
                                     ("twotone", "tt", "command.log", "plots_twotone.log")] + \
            [("model", corner, "command.log", model_case) for corner in model_corners]:
        (spec / bench / corner).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, spec / bench / corner / log)
    return root


def test_a_whole_folder_makes_three_plots(tmp_path, capsys):
    output = signoff_folder(tmp_path / "run")
    assert plots.main([str(output), "--to", str(tmp_path / "doc")]) == 0
    printed = capsys.readouterr().out
    assert "spec/model/ss_cold/command.log" in printed
    for name in ("transfer.png", "pae_level.png", "twotone_spectrum.png"):
        path = tmp_path / "doc" / name
        assert f"wrote {path}" in printed
        assert 0 < path.stat().st_size < 100_000


def test_the_typical_corner_comes_first(tmp_path):
    output = signoff_folder(tmp_path, ("ss_cold", "ff_cold", "tt"))
    assert list(plots.corner_folders(output, "model")) == ["tt", "ff_cold", "ss_cold"]


@pytest.mark.parametrize("break_folder", ["no corner log", "no model bench", "no sweep", "bad share"])
def test_a_broken_folder_fails_and_writes_nothing(tmp_path, capsys, break_folder):
    output = signoff_folder(tmp_path / "run")
    if break_folder == "no corner log":
        (output / "spec" / "model" / "ss_cold" / "command.log").unlink()
    elif break_folder == "no model bench":
        shutil.rmtree(output / "spec" / "model")
    elif break_folder == "no sweep":
        (output / "spec" / "sweep" / "tt" / "command.log").unlink()
    else:
        log = output / "spec" / "twotone" / "tt" / "command.log"
        log.write_text(log.read_text().replace("96.758", "95.758"))
    assert plots.main([str(output), "--to", str(tmp_path / "doc")]) == 1
    assert "plots failed" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
