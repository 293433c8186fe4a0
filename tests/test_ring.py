# ------------------------------------------------------------------
# test_ring.py    late ring of OUT after a kick
# ------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from rungm import corners, measure, spice

ROOT      = Path(__file__).resolve().parent.parent
LIMITS    = ROOT / "signoff" / "frontend.limits.toml"
RUNS      = ["photo_10p", "photo_100p", "photo_1n", "photo_10n",
             "out_10p", "out_100p", "out_1n", "out_10n", "dark"]

# late window as the bench writes it, 0.2 us apart
TIMES     = np.linspace(measure.WINDOW_START, measure.WINDOW_STOP, 501)
AGE       = TIMES - measure.WINDOW_START
DARK_STEP = 20e-6
HEADER    = " time            v(out)         "


def spec_row(name):
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row for row in rows if row["name"] == name)


def settling(amplitude=10e-3, tau=90e-6, level=0.62):
    return level + amplitude * np.exp(-AGE / tau)


def decline(slope=0.1, offset=0.0, level=-0.45):
    return level - slope * np.log(TIMES - DARK_STEP + offset)


def sine(amplitude, period=7e-6, phase=0.3, tau=math.inf):
    return amplitude * np.exp(-AGE / tau) * np.sin(2 * math.pi * AGE / period + phase)


def write_run(path, volts, times=TIMES):
    rows = [f" {time:.8e}  {volt:.8e} " for time, volt in zip(times, volts)]
    path.write_text("\n".join([HEADER, *rows]) + "\n")
    return path


# the deck's own figures, as ngspice prints them into the run log
PRINTED = {"recovery_1n_us": "362.512", "kick_dim_mv": "30.2231", "left_dim_mv": "8.91823",
           "kick_bright_mv": "30.7367", "left_bright_mv": "-0.0986"}


def write_log(folder, printed=None, extra_lines=()):
    printed = PRINTED if printed is None else printed
    lines = ["No. of Data Rows : 1534", *(f"{name} = {value}" for name, value in printed.items()), *extra_lines]
    (folder / measure.KICK_LOG).write_text("\n".join(lines) + "\n")


def write_folder(folder, extra=None):
    """Clean settling in every run, with the given waveforms added to the named ones."""
    extra = extra or {}
    for name in RUNS:
        volts = decline() if name == "dark" else settling()
        write_run(folder / f"kick_{name}.dat", volts + extra.get(name, 0.0))
    write_log(folder)
    return folder


def ring(tmp_path, volts, name="photo_1n"):
    path = write_run(tmp_path / f"kick_{name}.dat", volts)
    return measure.ring(path, *measure.kick_runs()[name])


# ------------------------------------------------------------------
# clean settling reads nothing
# ------------------------------------------------------------------
@pytest.mark.parametrize("amplitude, tau", [(10e-3, 90e-6), (-25e-3, 30e-6), (40e-3, 400e-6)])
def test_clean_exponential(tmp_path, amplitude, tau):
    assert ring(tmp_path, settling(amplitude, tau)) < 0.1


@pytest.mark.parametrize("slope, offset", [(0.1, 0.0), (0.06, -68e-6), (0.08, 30e-6)])
def test_clean_logarithmic_decline(tmp_path, slope, offset):
    volts = decline(slope, offset)
    assert 20e-3 < volts[0] - volts[-1] < 60e-3
    assert ring(tmp_path, volts, "dark") < 0.1


@pytest.mark.parametrize("name, volts", [
    ("photo_10p", 0.40 + 3e-3 * AGE / 100e-6),
    ("out_10p", 0.40 - 20e-3 * AGE / 100e-6),
    ("out_10n", settling(50e-3, 2e-3)),
    ("dark", 0.25 - 20e-3 * AGE / 100e-6),
])
def test_slow_drift(tmp_path, name, volts):
    assert ring(tmp_path, volts, name) < 0.1


# ------------------------------------------------------------------
# rings on top of the settling
# ------------------------------------------------------------------
@pytest.mark.parametrize("phase", [0.0, 1.5, 4.0])
@pytest.mark.parametrize("name", ["out_100p", "dark"])
def test_sustained_sine(tmp_path, name, phase):
    base = decline() if name == "dark" else settling()
    assert ring(tmp_path, base + sine(0.5e-3, phase=phase), name) == pytest.approx(1.0, rel=0.1)


@pytest.mark.parametrize("phase", [0.0, 2.5])
def test_decaying_sine(tmp_path, phase):
    wave = sine(1e-3, period=5e-6, phase=phase, tau=40e-6)
    assert ring(tmp_path, settling() + wave) == pytest.approx(1e3 * np.ptp(wave), rel=0.1)


@pytest.mark.parametrize("phase", [0.0, 0.7, 2.5])
@pytest.mark.parametrize("name", ["photo_10n", "dark"])
@pytest.mark.parametrize("spread, inside", [(1.05, False), (0.95, True)])
def test_ring_near_limit(tmp_path, name, phase, spread, inside):
    row = spec_row("receptor_ring")
    base = decline() if name == "dark" else settling()
    figure = ring(tmp_path, base + sine(0.5e-3 * spread, phase=phase), name)
    assert figure == pytest.approx(spread, rel=0.02)
    assert bool(figure <= row["max"]) is inside


# ------------------------------------------------------------------
# the largest run sets ring_mv
# ------------------------------------------------------------------
@pytest.mark.parametrize("largest", ["photo_10p", "out_10p", "dark"])
def test_largest_run_wins(tmp_path, largest):
    extra = {name: sine(0.1e-3 + 0.05e-3 * index, phase=index) for index, name in enumerate(RUNS)}
    extra[largest] = sine(0.8e-3)
    figures = measure.kick(write_folder(tmp_path, extra))
    rings = [figures[f"ring_{name}_mv"] for name in RUNS]
    assert len(set(np.round(rings, 3))) == len(RUNS)
    assert figures["ring_mv"] == max(rings) == figures[f"ring_{largest}_mv"]
    assert figures["ring_mv"] == pytest.approx(1.6, rel=0.02)


def test_command_prints_figures(tmp_path, capsys, monkeypatch):
    write_folder(tmp_path, {"out_1n": sine(0.3e-3)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["kick"]) == 0
    pairs = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    assert [name for name, _ in pairs] == ["ring_mv"] + [f"ring_{name}_mv" for name in RUNS]
    printed = {name: float(value) for name, value in pairs}
    assert printed["ring_mv"] == printed["ring_out_1n_mv"] == pytest.approx(0.6, rel=0.02)


# ------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------
def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number - 1] = text
    path.write_text("\n".join(lines) + "\n")


def swap_times(path):
    lines = path.read_text().splitlines()
    first, second = lines[100].split(), lines[101].split()
    lines[100], lines[101] = f"{second[0]} {first[1]}", f"{first[0]} {second[1]}"
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("spoil, message", [
    (lambda path: path.unlink(), "not found"),
    (lambda path: replace_line(path, 40, " 2.07600000e-04  8.1x-01 "), ":40: not a number"),
    (lambda path: replace_line(path, 40, " 2.07600000e-04 "), ":40: expected 2 numbers"),
    (lambda path: replace_line(path, 40, " 2.07600000e-04  nan "), ":40: value is not finite"),
    (lambda path: replace_line(path, 40, " 2.07600000e-04  inf "), ":40: value is not finite"),
    (lambda path: replace_line(path, 1, " time            v(photo)       "), ":1: expected the header"),
    (lambda path: path.write_text(HEADER + "\n"), "no data"),
    (swap_times, "time does not rise"),
    (lambda path: write_run(path, settling()[:251], TIMES[:251]), "the window is 200 to 300 us"),
    (lambda path: write_run(path, settling()[10:], TIMES[10:]), "the window is 200 to 300 us"),
    (lambda path: write_run(path, settling()[::2], TIMES[::2]), "fewer than 400"),
])
def test_bad_run_fails(tmp_path, capsys, spoil, message):
    write_folder(tmp_path)
    spoil(tmp_path / "kick_out_10n.dat")
    assert measure.main(["kick", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "kick_out_10n.dat" in error and message in error


def without(name):
    return {key: value for key, value in PRINTED.items() if key != name}


@pytest.mark.parametrize("printed, extra_lines, message", [
    (without("left_dim_mv"), (), "no value printed for left_dim_mv"),
    (without("recovery_1n_us"), (), "no value printed for recovery_1n_us"),
    ({**PRINTED, "kick_dim_mv": ""}, (), "unparsed value for kick_dim_mv"),
    ({**PRINTED, "left_bright_mv": "0.03x"}, (), "unparsed value for left_bright_mv"),
    ({**PRINTED, "left_dim_mv": "nan"}, (), "unparsed value for left_dim_mv"),
    (PRINTED, ("left_dim_mv = 8.5",), "left_dim_mv printed twice"),
    (PRINTED, ("Error: measure  peak  max(TRIG) : no such vector as 'v(outt)'",), ":7: ngspice error"),
    ({**PRINTED, "recovery_1n_us": "-362.512"}, (), "recovery_1n_us = -362.512, expected above zero"),
    ({**PRINTED, "recovery_1n_us": "0"}, (), "recovery_1n_us = 0, expected above zero"),
    ({**PRINTED, "kick_dim_mv": "-30.2231"}, (), "kick_dim_mv = -30.2231, expected above zero"),
    ({**PRINTED, "kick_dim_mv": "0"}, (), "kick_dim_mv = 0, expected above zero"),
    ({**PRINTED, "kick_bright_mv": "-30.7367"}, (), "kick_bright_mv = -30.7367, expected above zero"),
    ({**PRINTED, "kick_bright_mv": "0"}, (), "kick_bright_mv = 0, expected above zero"),
])
def test_bad_printed_figure_fails(tmp_path, capsys, printed, extra_lines, message):
    write_folder(tmp_path)
    write_log(tmp_path, printed, extra_lines)
    assert measure.main(["kick", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "run.log" in error and message in error


def test_missing_run_log_fails(tmp_path, capsys):
    write_folder(tmp_path)
    (tmp_path / measure.KICK_LOG).unlink()
    assert measure.main(["kick", str(tmp_path)]) == 1
    assert "run log not found" in capsys.readouterr().err


def test_negative_left_is_a_figure(tmp_path):
    # OUT may settle from below, so only the kicks and the recovery must be positive
    write_folder(tmp_path)
    write_log(tmp_path, {**PRINTED, "left_dim_mv": "-8.91823"})
    assert measure.kick(tmp_path)["ring_mv"] < 0.1


def test_headless_file_fails(tmp_path):
    path = write_run(tmp_path / "kick_dark.dat", decline())
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(measure.MeasureError, match="expected the header"):
        measure.ring(path, *measure.kick_runs()["dark"])


# ------------------------------------------------------------------
# the bench itself at tt
# ------------------------------------------------------------------
def test_bench_runs_at_tt(rendered_project, tmp_path):
    build = rendered_project / "build"
    cell = (build / "cells" / "receptor.spice").read_text()
    bench = (build / "benches" / "kick.sp").read_text()
    run = tmp_path / "run"
    deck = spice.schematic_deck(bench, cell, corners.header("tt"))
    printed = spice.run(deck, run, list(measure.KICK_PRINTED))

    # the post reads the run log that signoff writes as run.log
    figures = measure.kick(run, log="ngspice.log")
    assert list(figures) == ["ring_mv"] + [f"ring_{name}_mv" for name in RUNS]
    assert all(math.isfinite(value) for value in figures.values())
    assert figures["ring_mv"] < spec_row("receptor_ring")["max"]

    # schematic at tt: 1 fC on about 22 fF of OUT, most of it left at
    # 160 pA and almost none at 1 nA, and a recovery of hundreds of us
    assert 20 < printed["kick_dim_mv"] < 80
    assert 20 < printed["kick_bright_mv"] < 80
    assert 2 < printed["left_dim_mv"] < 20
    assert abs(printed["left_bright_mv"]) < 0.5
    assert 50 < printed["recovery_1n_us"] < 2000
