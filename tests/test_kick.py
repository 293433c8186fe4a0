# ------------------------------------------------------------------
# test_kick.py    kick command, run times and step overshoot
# ------------------------------------------------------------------
import io
import math
import re
import tomllib
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np
import pytest

from rungm import kick, loop, measure

ROOT    = Path(__file__).resolve().parent.parent
LIMITS  = ROOT / "signoff" / "frontend.limits.toml"
HEADER  = " time            v(out)         "

# light conditions of the receptor, suffix and photocurrent in A
LIGHT   = [("dark", 0.0), ("10f", 1e-14), ("1p", 1e-12), ("10p", 1e-11), ("100p", 1e-10),
           ("1n", 1e-9), ("10n", 1e-8), ("100n", 1e-7)]
LIT     = [suffix for suffix, current in LIGHT if current > 0]

# unequal crossings in Hz, a decade of light apart
LOOP_FIGURES = {"peak_dark_db": -67.6, "pm_min_deg": 74.4,
                "ugf_10f_hz": 50.0, "ugf_1p_hz": 300.0, "ugf_10p_hz": 2.0e3, "ugf_100p_hz": 2.0e4,
                "ugf_1n_hz": 1.5e5, "ugf_10n_hz": 1.1e6, "ugf_100n_hz": 6.0e6}


def spec_row(name):
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row for row in rows if row["name"] == name)


def write_run(path, volts, times):
    rows = [f" {time:.8e}  {volt:.8e} " for time, volt in zip(times, volts)]
    path.write_text("\n".join([HEADER, *rows]) + "\n")
    return path


# ------------------------------------------------------------------
# Light conditions
# ------------------------------------------------------------------
def test_light_conditions():
    assert [suffix for suffix, _ in loop.CONDITIONS] == [suffix for suffix, _ in LIGHT]
    for (_, current), (_, expected) in zip(loop.CONDITIONS, LIGHT):
        assert current == pytest.approx(expected, rel=1e-9, abs=0.0)
    assert loop.DARK == "dark"


def test_every_condition_has_both_kicks():
    times = kick.run_times(kick.crossings(LOOP_FIGURES))
    windows = kick.windows(times, {"window_dark_start": 2.0, "window_dark_stop": 3.0, "dark_last_s": 3.0})
    for suffix, _ in loop.CONDITIONS:
        for source in ("photo", "out"):
            assert windows[f"{source}_{suffix}"] == (times[f"start_{suffix}"], times[f"stop_{suffix}"])
    assert windows["dark"] == (2.0, 3.0)
    assert len(windows) == 2 * len(loop.CONDITIONS) + 1


def test_rendered_deck_runs_every_condition(rendered_project):
    deck = (rendered_project / "build" / "benches" / "kick.sp").read_text()
    for suffix, current in loop.CONDITIONS:
        for source in ("photo", "out"):
            assert deck.count(f"wrdata kick_{source}_{suffix}.dat v(out)") == 1
        assert f"tran $&step_{suffix} $&stop_{suffix} $&start_{suffix} $&step_{suffix}" in deck
        assert f"alter IPH dc = {current:g}\n" in deck
    for suffix in kick.STEP_CONDITIONS:
        assert deck.count(f"wrdata kick_step_{suffix}.dat v(out)") == 1
    assert deck.count("wrdata kick_dark.dat v(out)") == 1
    assert deck.count(f"wrdata {kick.RECOVERY_DATA} v(out)") == 1
    for case in kick.BUFFER_CASES:
        assert deck.count(f"wrdata kick_buffer_{case}.dat v(out)") == 1

    # the buffer kick at 1 us, in a run long enough for its read at 2.5 us
    assert deck.count("alter @IKICK[pulse] = [ 0 10u 1u 10p 10p 90p 1e6 ]") == 1
    assert deck.count("tran 2n 3u 0 2n\n") == 2


# ------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------
def test_crossings_hold_every_condition():
    found = kick.crossings(LOOP_FIGURES)
    assert list(found) == [suffix for suffix, _ in LIGHT]
    for suffix in LIT:
        assert found[suffix] == LOOP_FIGURES[f"ugf_{suffix}_hz"]


@pytest.mark.parametrize("slowest", ["10f", "100p", "100n"])
def test_dark_takes_the_slowest_crossing(slowest):
    figures = {**LOOP_FIGURES, f"ugf_{slowest}_hz": 7.5}
    found = kick.crossings(figures)
    assert found["dark"] == 7.5
    assert found[slowest] == 7.5
    assert sorted(found.values())[:2] == [7.5, 7.5]


@pytest.mark.parametrize("own", [3.0, 80.0])
def test_dark_keeps_its_own_crossing(own):
    found = kick.crossings({**LOOP_FIGURES, "ugf_dark_hz": own})
    assert found["dark"] == own


@pytest.mark.parametrize("missing", ["10f", "1n", "100n"])
def test_missing_crossing_fails(missing):
    figures = {name: value for name, value in LOOP_FIGURES.items() if name != f"ugf_{missing}_hz"}
    with pytest.raises(kick.KickError, match=f"no crossing at {missing}$"):
        kick.crossings(figures)


@pytest.mark.parametrize("suffix", ["dark", "1p", "100n"])
@pytest.mark.parametrize("value", [0.0, -5.0, math.nan, math.inf])
def test_bad_crossing_fails(suffix, value):
    with pytest.raises(kick.KickError, match=f"crossing at {suffix} is"):
        kick.crossings({**LOOP_FIGURES, f"ugf_{suffix}_hz": value})


# ------------------------------------------------------------------
# Run times
# ------------------------------------------------------------------
def test_run_times_by_hand():
    # 100 Hz: 10 ms periods, a window from 20 us + 100 ms for 50 ms, and
    # the dark run to its 10 s limit plus 16 periods.  100 kHz: 10 us.
    times = kick.run_times({"dark": 100.0, "1n": 1e5})
    expected = {
        "step_dark": 1e-4, "start_dark": 0.10002, "stop_dark": 0.15002, "period_dark": 0.01,
        "step_1n": 1e-7, "start_1n": 1.2e-4, "stop_1n": 1.7e-4, "period_1n": 1e-5,
        "dark_limit": 10.0, "dark_stop": 10.16,
    }
    assert sorted(times) == sorted(expected)
    for name, value in expected.items():
        assert times[name] == pytest.approx(value, rel=1e-12), name


def test_times_file():
    text = kick.times_file({"step_1n": 1e-7, "start_1n": 1.2e-4, "dark_limit": 10.0})
    assert text == ".csparam step_1n = 1e-07\n.csparam start_1n = 0.00012\n.csparam dark_limit = 10\n"


def read_times_file(text):
    pairs = [re.fullmatch(r"\.csparam (\w+) = (\S+)", line).groups() for line in text.splitlines()]
    return {name: float(value) for name, value in pairs}


# periods of the kick bench at tt on the extracted receptor, 2.70 s dark
# to 1.08 us at 100 nA
TT_PERIODS = {"dark": 2.69854858, "10f": 0.35679767, "1p": 0.0698521299, "10p": 0.0045024196,
              "100p": 4.01414741e-4, "1n": 4.32151117e-5, "10n": 4.90160789e-6, "100n": 1.07736642e-6}


def test_window_times_survive_the_times_file():
    # The first saved point must fall within a step of the window's
    # start, so every time comes back within a hundredth of its step.
    times = kick.run_times({suffix: 1 / period for suffix, period in TT_PERIODS.items()})
    back = read_times_file(kick.times_file(times))
    assert sorted(back) == sorted(times)
    for name, value in times.items():
        suffix = name.split("_")[-1] if name.split("_")[-1] in TT_PERIODS else "dark"
        assert abs(back[name] - value) < 0.01 * times[f"step_{suffix}"], name


def test_long_window_time_keeps_its_digits():
    # a dark stop of 10.000123 s, 123 us past the limit, is not 10 s
    back = read_times_file(kick.times_file({"dark_stop": 10.000123}))
    assert back["dark_stop"] == pytest.approx(10.000123, rel=1e-9, abs=0.0)


# ------------------------------------------------------------------
# Dark window
# ------------------------------------------------------------------
DARK_TIMES = kick.run_times(kick.crossings(LOOP_FIGURES))


# ends well short of the window and one step of 1.585 ms short of it
@pytest.mark.parametrize("last", [2.5, 2.989 - 1.585e-3])
def test_dark_run_ending_early_fails(last):
    printed = {"window_dark_start": 2.196, "window_dark_stop": 2.989, "dark_last_s": last}
    with pytest.raises(kick.KickError, match=f"dark run ended at {last:g} s, before its window closed at 2.989 s"):
        kick.windows(DARK_TIMES, printed)


@pytest.mark.parametrize("last", [2.989, 2.99])
def test_dark_run_through_its_window(last):
    printed = {"window_dark_start": 2.196, "window_dark_stop": 2.989, "dark_last_s": last}
    assert kick.windows(DARK_TIMES, printed)["dark"] == (2.196, 2.989)


# ------------------------------------------------------------------
# Step overshoot
# ------------------------------------------------------------------
# a run as the bench gives it for a 100 kHz crossing, 0 to 170 us in 0.1 us
STEP_TIMES = np.arange(1701) * 1e-7
OMEGA      = 2 * math.pi * 1e5


def first_order(size, times=STEP_TIMES):
    age = np.clip(times - kick.KICK_TIME, 0.0, None)
    return 0.5 + size * (1 - np.exp(-OMEGA * age))


def second_order(size, zeta, times=STEP_TIMES):
    age = np.clip(times - kick.KICK_TIME, 0.0, None)
    damped = OMEGA * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * OMEGA * age) / math.sqrt(1 - zeta ** 2) * np.sin(damped * age + math.acos(zeta))
    return 0.5 + size * response


@pytest.mark.parametrize("size", [8e-3, -8e-3])
def test_first_order_step_has_no_overshoot(tmp_path, size):
    path = write_run(tmp_path / "kick_step_1n.dat", first_order(size), STEP_TIMES)
    assert measure.overshoot(path, kick.KICK_TIME) == pytest.approx(0.0, abs=0.01)


# exp(-pi zeta / sqrt(1 - zeta^2)): 16.3% at zeta 0.5, 4.6% at 0.7
@pytest.mark.parametrize("zeta, expected", [(0.5, 16.3), (0.7, 4.6)])
@pytest.mark.parametrize("size", [8e-3, -8e-3])
def test_second_order_step(tmp_path, zeta, expected, size):
    path = write_run(tmp_path / "kick_step_1n.dat", second_order(size, zeta), STEP_TIMES)
    assert measure.overshoot(path, kick.KICK_TIME) == pytest.approx(expected, abs=0.5)


def test_flat_record_fails(tmp_path):
    path = write_run(tmp_path / "kick_step_1n.dat", np.full(len(STEP_TIMES), 0.5), STEP_TIMES)
    with pytest.raises(measure.MeasureError, match="kick_step_1n.dat: OUT did not move"):
        measure.overshoot(path, kick.KICK_TIME)


@pytest.mark.parametrize("times", [
    np.concatenate([[19.9e-6], 20e-6 + 1e-7 * np.arange(1, 1501)]),
    np.concatenate([1e-7 * np.arange(200), 20e-6 + 1e-7 * np.arange(1, 400)]),
])
def test_step_with_too_few_points_fails(tmp_path, times):
    # one point before the step at 20 us, or 399 after it
    path = write_run(tmp_path / "kick_step_1n.dat", second_order(8e-3, 0.5, times), times)
    with pytest.raises(measure.MeasureError, match="kick_step_1n.dat: too few points"):
        measure.overshoot(path, kick.KICK_TIME)


def test_missing_step_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="kick_step_1n.dat: data file not found"):
        measure.overshoot(tmp_path / "kick_step_1n.dat", kick.KICK_TIME)


# ------------------------------------------------------------------
# Recovery and buffer records
# ------------------------------------------------------------------
# recovery run as the bench gives it, 0 to 5 ms in 5 us, with the dark
# step at 20 us
RECOVERY_TIMES = np.arange(1001) * 5e-6
RECOVERY_TAU   = 600e-6

# buffer run, 0 to 3 us in 2 ns, with a point at the top of the kick
# 100 ps after 1 us
TOP            = kick.BUFFER_KICK + 1e-10
BUFFER_TIMES   = np.sort(np.append(np.arange(1501) * 2e-9, TOP))


def recovering(drop, times=RECOVERY_TIMES):
    """OUT falling from 0.6 V towards 0.6 V - drop after the dark step."""
    age = np.clip(times - kick.KICK_TIME, 0.0, None)
    return 0.6 - drop * (1 - np.exp(-age / RECOVERY_TAU))


def kicked(size, tau, times=BUFFER_TIMES):
    """OUT at 0.5 V, lifted by size at TOP and settling back with tau."""
    age = times - TOP
    return np.where(age < 0, 0.5, 0.5 + size * np.exp(-np.clip(age, 0.0, None) / tau))


def write_buffer_cases(folder, dim, bright):
    for case, volts in (("dim", dim), ("bright", bright)):
        write_run(folder / f"kick_buffer_{case}.dat", volts, BUFFER_TIMES)


# ------------------------------------------------------------------
# Recovery from 1 nA to dark
# ------------------------------------------------------------------
def test_recovery_by_hand(tmp_path):
    # 100 mV of a 300 mV fall: 600 us x ln 1.5 = 243.28 us after 20 us
    write_run(tmp_path / kick.RECOVERY_DATA, recovering(0.3), RECOVERY_TIMES)
    assert kick.recovery(tmp_path / kick.RECOVERY_DATA) == pytest.approx(243.28, abs=0.05)


@pytest.mark.parametrize("drop", [0.0995, 0.05])
def test_recovery_short_of_100_mv_fails(tmp_path, drop):
    path = write_run(tmp_path / kick.RECOVERY_DATA, recovering(drop), RECOVERY_TIMES)
    with pytest.raises(kick.KickError, match="OUT never fell 100 mV below its level at 1.9e-05 s"):
        kick.recovery(path)


def test_recovery_just_past_100_mv(tmp_path):
    # 101 mV of fall is reached at 600 us x ln(101) = 2769 us
    path = write_run(tmp_path / kick.RECOVERY_DATA, recovering(0.101), RECOVERY_TIMES)
    assert kick.recovery(path) == pytest.approx(1e6 * RECOVERY_TAU * math.log(101), abs=0.5)


def test_fall_before_the_dark_step_fails(tmp_path):
    # a 150 mV dip from 8 to 12 us, then the recovery of the hand case
    volts = recovering(0.3)
    volts[(RECOVERY_TIMES > 7e-6) & (RECOVERY_TIMES < 13e-6)] = 0.45
    write_run(tmp_path / kick.RECOVERY_DATA, volts, RECOVERY_TIMES)
    write_buffer_cases(tmp_path, kicked(0.04, 1e-6), kicked(0.03, 0.5e-6))
    with pytest.raises(kick.KickError, match="recovery_1n_us = -1[0-9.]*, expected above zero"):
        kick.bench_figures(tmp_path)


# ------------------------------------------------------------------
# Buffer case
# ------------------------------------------------------------------
def test_buffer_case_by_hand(tmp_path):
    # 40 mV decaying with 1 us at 160 pA, 30 mV with 0.5 us at 1 nA;
    # 1.5 us later 40 e^-1.4999 = 8.926 mV and 30 e^-2.9998 = 1.494 mV are left
    write_run(tmp_path / kick.RECOVERY_DATA, recovering(0.3), RECOVERY_TIMES)
    write_buffer_cases(tmp_path, kicked(0.04, 1e-6), kicked(0.03, 0.5e-6))
    figures = kick.bench_figures(tmp_path)
    assert list(figures) == ["recovery_1n_us", "kick_dim_mv", "left_dim_mv", "kick_bright_mv", "left_bright_mv"]
    assert figures["recovery_1n_us"] == pytest.approx(243.28, abs=0.05)
    assert figures["kick_dim_mv"] == pytest.approx(40.0, abs=1e-6)
    assert figures["left_dim_mv"] == pytest.approx(8.926, abs=0.005)
    assert figures["kick_bright_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["left_bright_mv"] == pytest.approx(1.494, abs=0.005)


def test_buffer_peak_is_the_highest_point(tmp_path):
    # a slow kick that tops out at 42 mV at 1.05 us, against 40 mV at 1.0001 us
    volts = kicked(0.04, 1e-6)
    late = (BUFFER_TIMES > 1.04e-6) & (BUFFER_TIMES < 1.06e-6)
    volts[late] = 0.542
    path = write_run(tmp_path / "kick_buffer_dim.dat", volts, BUFFER_TIMES)
    assert kick.buffer_case(path)[0] == pytest.approx(42.0, abs=1e-6)

    # the other way round, 40 mV at 1.0001 us against 39 mV at 1.05 us
    volts = kicked(0.04, 1e-6)
    volts[late] = 0.539
    path = write_run(tmp_path / "kick_buffer_dim.dat", volts, BUFFER_TIMES)
    assert kick.buffer_case(path)[0] == pytest.approx(40.0, abs=1e-6)

    # a higher point after the window is not the kick
    volts = kicked(0.04, 1e-6)
    volts[(BUFFER_TIMES > 1.2e-6) & (BUFFER_TIMES < 1.3e-6)] = 0.6
    path = write_run(tmp_path / "kick_buffer_dim.dat", volts, BUFFER_TIMES)
    assert kick.buffer_case(path)[0] == pytest.approx(40.0, abs=1e-6)


# OUT drops 40 mV between 0.99 and 1 us and stays there, stays flat, or
# lifts by 1 uV
DROPPED = np.where(BUFFER_TIMES < 0.995e-6, 0.5, 0.46)
LIFTED  = np.where(np.abs(BUFFER_TIMES - 1.05e-6) < 1e-9, 0.500001, 0.5)


@pytest.mark.parametrize("case", kick.BUFFER_CASES)
@pytest.mark.parametrize("volts, shown", [(DROPPED, "-40"), (np.full(len(BUFFER_TIMES), 0.5), "0")])
def test_kick_that_does_not_lift_out_fails(tmp_path, case, volts, shown):
    write_run(tmp_path / kick.RECOVERY_DATA, recovering(0.3), RECOVERY_TIMES)
    write_buffer_cases(tmp_path, kicked(0.04, 1e-6), kicked(0.03, 0.5e-6))
    write_run(tmp_path / f"kick_buffer_{case}.dat", volts, BUFFER_TIMES)
    with pytest.raises(kick.KickError, match=f"^kick_{case}_mv = {shown}, expected above zero$"):
        kick.bench_figures(tmp_path)


@pytest.mark.parametrize("case", kick.BUFFER_CASES)
def test_kick_just_above_zero_passes(tmp_path, case):
    write_run(tmp_path / kick.RECOVERY_DATA, recovering(0.3), RECOVERY_TIMES)
    write_buffer_cases(tmp_path, kicked(0.04, 1e-6), kicked(0.03, 0.5e-6))
    write_run(tmp_path / f"kick_buffer_{case}.dat", LIFTED, BUFFER_TIMES)
    assert kick.bench_figures(tmp_path)[f"kick_{case}_mv"] == pytest.approx(1e-3, abs=1e-5)


@pytest.mark.parametrize("missing", ["kick_recovery.dat", "kick_buffer_dim.dat", "kick_buffer_bright.dat"])
def test_missing_bench_record_fails(tmp_path, missing):
    write_run(tmp_path / kick.RECOVERY_DATA, recovering(0.3), RECOVERY_TIMES)
    write_buffer_cases(tmp_path, kicked(0.04, 1e-6), kicked(0.03, 0.5e-6))
    (tmp_path / missing).unlink()
    with pytest.raises(kick.KickError, match=f"{missing}: data file not found"):
        kick.bench_figures(tmp_path)


def test_buffer_run_short_of_its_read_fails(tmp_path):
    # a run that stops at 2.4 us has no reading 1.5 us after the kick
    short = BUFFER_TIMES <= 2.4e-6
    path = write_run(tmp_path / "kick_buffer_dim.dat", kicked(0.04, 1e-6)[short], BUFFER_TIMES[short])
    with pytest.raises(kick.KickError, match="2.5e-06 s lies outside the run"):
        kick.buffer_case(path)


def test_garbled_buffer_record_fails(tmp_path):
    path = write_run(tmp_path / "kick_buffer_dim.dat", kicked(0.04, 1e-6), BUFFER_TIMES)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + [lines[100] + " 0.5"] + lines[101:]) + "\n")
    with pytest.raises(kick.KickError, match="expected 2 numbers"):
        kick.buffer_case(path)


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------
def command(argv):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        code = kick.main(argv)
    return code, output.getvalue(), errors.getvalue()


def schematic_arguments(build, netlist, folder):
    return ["--deck", str(build / "benches" / "kick.sp"), "--loop-deck", str(build / "benches" / "loop.sp"),
            "--schematic", str(netlist), "--corner", "tt", "--dir", str(folder)]


@pytest.fixture(scope="module")
def schematic_run(rendered_project, tmp_path_factory):
    build = rendered_project / "build"
    folder = tmp_path_factory.mktemp("kick_tt")
    return command(schematic_arguments(build, build / "cells" / "receptor.spice", folder))


@pytest.fixture(scope="module")
def schematic_figures(schematic_run):
    code, output, errors = schematic_run
    assert code == 0, errors
    pairs = [line.split(" = ") for line in output.splitlines()]
    figures = {name: float(value) for name, value in pairs}
    assert len(figures) == len(pairs)
    return figures


def test_schematic_run_prints_every_figure(schematic_run, schematic_figures):
    code, _, errors = schematic_run
    assert code == 0
    assert errors == ""
    suffixes = [suffix for suffix, _ in LIGHT]
    rings = [f"ring_{source}_{suffix}_mv" for source in ("photo", "out") for suffix in suffixes]
    expected = (["ring_mv", *rings, "ring_dark_mv", "overshoot_1p_pct", "overshoot_100n_pct",
                 "dark_floor_pa", "dark_end_s", "window_dark_start", "window_dark_stop", "dark_last_s",
                 "dark_ie_end_pa", "recovery_1n_us", "kick_dim_mv", "left_dim_mv", "kick_bright_mv",
                 "left_bright_mv"]
                + [f"period_{suffix}_us" for suffix in suffixes])
    assert list(schematic_figures) == expected
    assert all(math.isfinite(value) for value in schematic_figures.values())


def test_schematic_ring_within_the_row(schematic_figures):
    rings = {name: value for name, value in schematic_figures.items() if name.startswith("ring_") and name != "ring_mv"}
    assert len(rings) == 2 * len(LIGHT) + 1
    assert schematic_figures["ring_mv"] == max(rings.values())
    held = [value for name, value in rings.items() if name != "ring_dark_mv"]
    assert max(held) < spec_row("receptor_ring")["max"]


# The schematic's fets carry no drain diffusion, so at 27 C nothing leaks
# into the emitter and the loop lets go of it late in the dark run; OUT
# then turns back up, which the dark settling curve does not follow.
@pytest.mark.xfail(strict=True, reason="listed miss rungm:kick_dark_schematic")
def test_schematic_dark_ring_within_the_row(schematic_figures):
    assert schematic_figures["ring_dark_mv"] < spec_row("receptor_ring")["max"]


def test_schematic_dark_window(schematic_figures):
    # opens 10 dark periods after the run ends and lasts 5, printed to 4 digits
    figures = schematic_figures
    period = 1e-6 * figures["period_dark_us"]
    assert figures["dark_end_s"] <= 10.0 * (1 + 1e-3)
    assert figures["window_dark_start"] == pytest.approx(figures["dark_end_s"] + 10 * period, rel=1e-3)
    assert figures["window_dark_stop"] == pytest.approx(figures["window_dark_start"] + 5 * period, rel=1e-3)
    assert figures["dark_last_s"] >= figures["window_dark_stop"] * (1 - 1e-3)


def test_schematic_dark_run_ends_at_the_floor_or_the_limit(schematic_figures):
    # An early end means that the emitter current had come within the
    # floor, and with no photocurrent it only falls further from there.
    figures = schematic_figures
    if figures["dark_end_s"] < 10.0 * (1 - 1e-3):
        assert figures["dark_ie_end_pa"] <= figures["dark_floor_pa"], (
            f"dark run ended at {figures['dark_end_s']:g} s, yet the emitter current is "
            f"{figures['dark_ie_end_pa']:g} pA at the window's end, above the floor of {figures['dark_floor_pa']:g} pA")


def test_schematic_buffer_case(schematic_figures):
    # 1 fC on about 22 fF of OUT, most of it left at 160 pA and almost
    # none at 1 nA
    figures = schematic_figures
    assert 20 < figures["kick_dim_mv"] < 80
    assert 20 < figures["kick_bright_mv"] < 80
    assert 2 < figures["left_dim_mv"] < 20
    assert abs(figures["left_bright_mv"]) < 0.5
    assert figures["recovery_1n_us"] > 0
    assert math.isfinite(figures["overshoot_1p_pct"])
    assert math.isfinite(figures["overshoot_100n_pct"])


def test_outside_signoff_without_schematic_fails(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    code, output, errors = command([])
    assert code == 1
    assert output == ""
    assert errors.startswith("kick: ") and "not set" in errors


def test_schematic_without_corner_fails(tmp_path):
    code, _, errors = command(["--schematic", str(tmp_path / "receptor.spice"), "--dir", str(tmp_path)])
    assert code == 1
    assert "--schematic needs --corner and --dir" in errors


def test_netlist_without_emitter_mirror_fails(rendered_project, tmp_path):
    build = rendered_project / "build"
    cell = (build / "cells" / "receptor.spice").read_text()
    assert cell.count("XMPE e g VDD VDD") == 1
    netlist = tmp_path / "receptor.spice"
    netlist.write_text(cell.replace("XMPE e g VDD VDD", "XMPE e d1 VDD VDD"))
    code, output, errors = command(schematic_arguments(build, netlist, tmp_path / "run"))
    assert code == 1
    assert output == ""
    assert "no mirror pfet with its gate on g drives e" in errors


def test_sense_net_taken_fails(rendered_project, tmp_path, monkeypatch):
    # The loop bench would pass this netlist, so its run is replaced by
    # known crossings and only the sense edit is reached.
    build = rendered_project / "build"
    cell = (build / "cells" / "receptor.spice").read_text()
    netlist = tmp_path / "receptor.spice"
    netlist.write_text(cell.replace(".ends receptor", "RLEAK e_sense VSS 1G\n.ends receptor"))
    monkeypatch.setattr(kick.loop, "run", lambda *arguments: dict(LOOP_FIGURES))
    code, output, errors = command(schematic_arguments(build, netlist, tmp_path / "run"))
    assert code == 1
    assert output == ""
    assert "net e_sense is already in subcircuit receptor" in errors
