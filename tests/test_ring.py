# ------------------------------------------------------------------
# test_ring.py    late ring of OUT after a kick
# ------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from rungm import kick, loop, measure

ROOT      = Path(__file__).resolve().parent.parent
LIMITS    = ROOT / "signoff" / "frontend.limits.toml"
HEADER    = " time            v(out)         "

# Loop crossings in Hz and the dark window in s, as python3 -m rungm.loop
# and python3 -m rungm.kick print them for the schematic at tt with a
# 20 x 20 um base capacitor and a 10 um tail device.  With no
# photocurrent the loop gain stays below unity.
CROSSINGS = {"ugf_10f_hz": 6.308, "ugf_1p_hz": 92.78, "ugf_10p_hz": 1415.0, "ugf_100p_hz": 15350.0,
             "ugf_1n_hz": 133500.0, "ugf_10n_hz": 1.125e6, "ugf_100n_hz": 5.904e6}
PRINTED   = {"window_dark_start": 2.196, "window_dark_stop": 2.989, "dark_last_s": 2.989}

TIMES     = kick.run_times(kick.crossings(CROSSINGS))
WINDOWS   = kick.windows(TIMES, PRINTED)
RUNS      = list(WINDOWS)

# the bench steps a hundredth of a period across five periods
POINTS    = 501


def spec_row(name):
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row for row in rows if row["name"] == name)


def window(name):
    start, stop = WINDOWS[name]
    return np.linspace(start, stop, POINTS)


def period(name):
    suffix = loop.DARK if name == "dark" else name.split("_", 1)[1]
    return TIMES[f"period_{suffix}"]


def settling(times, amplitude=10e-3, tau=0.9, level=0.62):
    """Exponential settling, amplitude at the window's start, tau in window lengths."""
    length = times[-1] - times[0]
    return level + amplitude * np.exp(-(times - times[0]) / (tau * length))


def decline(times, slope=0.1, offset=0.0, level=0.25):
    """Logarithmic decline after the dark step at the kick time."""
    return level - slope * np.log(times - kick.KICK_TIME + offset)


def sine(times, amplitude, cycle, phase=0.3, decay=math.inf):
    age = times - times[0]
    return amplitude * np.exp(-age / decay) * np.sin(2 * math.pi * age / cycle + phase)


def base(name, times):
    return decline(times) if name == "dark" else settling(times)


def write_run(path, volts, times):
    rows = [f" {time:.8e}  {volt:.8e} " for time, volt in zip(times, volts)]
    path.write_text("\n".join([HEADER, *rows]) + "\n")
    return path


def write_folder(folder, extra=None):
    """Clean settling in every run, with the given waveforms added to the named ones."""
    extra = extra or {}
    for name in RUNS:
        times = window(name)
        added = extra[name](times) if name in extra else 0.0
        write_run(folder / f"kick_{name}.dat", base(name, times) + added, times)
    return folder


def ring(tmp_path, volts, name, times=None):
    times = window(name) if times is None else times
    path = write_run(tmp_path / f"kick_{name}.dat", volts, times)
    shape = measure.logarithm if name == "dark" else measure.exponential
    return measure.ring(path, *WINDOWS[name], shape)


# ------------------------------------------------------------------
# Clean settling
# ------------------------------------------------------------------
@pytest.mark.parametrize("name", ["photo_1n", "out_10f"])
@pytest.mark.parametrize("amplitude, tau", [(10e-3, 0.9), (-25e-3, 0.3), (40e-3, 4.0)])
def test_clean_exponential(tmp_path, name, amplitude, tau):
    times = window(name)
    volts = settling(times, amplitude, tau)
    assert abs(volts[0] - volts[-1]) > 5e-3
    assert ring(tmp_path, volts, name) < 0.1


# The window opens 2.196 s after the dark step and lasts 0.793 s, so the
# offsets put the age at its start at 0.37, 2.8 and 40 window lengths.
@pytest.mark.parametrize("slope, offset", [(0.1, 0.0), (0.06, -1.9), (0.2, 30.0)])
def test_clean_logarithmic_decline(tmp_path, slope, offset):
    times = window("dark")
    volts = decline(times, slope, offset)
    assert volts[0] - volts[-1] > 2e-3
    assert ring(tmp_path, volts, "dark") < 0.1


@pytest.mark.parametrize("name, drift", [
    ("photo_10p", lambda times: 3e-3 * (times - times[0]) / (times[-1] - times[0])),
    ("out_10f", lambda times: -20e-3 * (times - times[0]) / (times[-1] - times[0])),
    ("out_100n", lambda times: settling(times, 50e-3, 20.0) - 0.62),
    ("dark", lambda times: -20e-3 * (times - times[0]) / (times[-1] - times[0])),
])
def test_slow_drift(tmp_path, name, drift):
    times = window(name)
    level = 0.25 if name == "dark" else 0.40
    assert ring(tmp_path, level + drift(times), name) < 0.1


# ------------------------------------------------------------------
# Rings on top of the settling
# ------------------------------------------------------------------
@pytest.mark.parametrize("cycles", [1.0, 1.3])
@pytest.mark.parametrize("phase", [0.0, 1.5, 4.0])
@pytest.mark.parametrize("name", ["out_100p", "photo_10f", "dark"])
def test_sustained_sine(tmp_path, name, phase, cycles):
    # cycles per crossing period, so 5 or 6.5 cycles in the window
    times = window(name)
    wave = sine(times, 0.5e-3, period(name) / cycles, phase)
    assert ring(tmp_path, base(name, times) + wave, name) == pytest.approx(1.0, rel=0.05)


@pytest.mark.parametrize("phase", [0.0, 2.5])
@pytest.mark.parametrize("name", ["photo_1n", "dark"])
def test_decaying_sine(tmp_path, name, phase):
    times = window(name)
    wave = sine(times, 1e-3, period(name), phase, decay=8 * period(name))
    assert ring(tmp_path, base(name, times) + wave, name) == pytest.approx(1e3 * np.ptp(wave), rel=0.1)


@pytest.mark.parametrize("phase", [0.0, 0.7, 2.5])
@pytest.mark.parametrize("name", ["photo_10n", "out_1p", "dark"])
@pytest.mark.parametrize("spread, inside", [(1.05, False), (0.95, True)])
def test_ring_near_limit(tmp_path, name, phase, spread, inside):
    row = spec_row("receptor_ring")
    times = window(name)
    figure = ring(tmp_path, base(name, times) + sine(times, 0.5e-3 * spread, period(name), phase), name)
    assert figure == pytest.approx(spread, rel=0.02)
    assert bool(figure <= row["max"]) is inside


# A ring at the lowest decade's crossing that grows or decays by 3% a
# period.  Its peak-to-peak in the window is set to 1.05 or 0.95 mV, on
# top of an exponential settling with a time constant of three periods.
@pytest.mark.parametrize("phase", [0.0, 2.0])
@pytest.mark.parametrize("growth", [0.03, -0.03])
@pytest.mark.parametrize("spread, inside", [(1.05, False), (0.95, True)])
@pytest.mark.parametrize("suffix, crossing", [("1p", 92.78), ("10f", 6.308)])
def test_slow_ring_at_the_lowest_decade(tmp_path, suffix, crossing, spread, inside, growth, phase):
    row = spec_row("receptor_ring")
    times = kick.run_times({loop.DARK: crossing, suffix: crossing})
    start, stop = times[f"start_{suffix}"], times[f"stop_{suffix}"]
    cycle = 1 / crossing
    samples = np.linspace(start, stop, POINTS)

    envelope = (1 + growth) ** ((samples - start) / cycle)
    wave = envelope * np.sin(2 * math.pi * (samples - kick.KICK_TIME) / cycle + phase)
    wave *= spread * 1e-3 / np.ptp(wave)
    volts = 0.3 + 10e-3 * np.exp(-(samples - kick.KICK_TIME) / (3 * cycle)) + wave

    path = write_run(tmp_path / f"kick_photo_{suffix}.dat", volts, samples)
    figure = measure.ring(path, start, stop, measure.exponential)
    assert figure == pytest.approx(spread, rel=0.03)
    assert bool(figure <= row["max"]) is inside


# ------------------------------------------------------------------
# The largest run sets ring_mv
# ------------------------------------------------------------------
def test_runs_in_order():
    assert RUNS[0] == "photo_dark"
    assert RUNS[len(RUNS) // 2] == "out_dark"
    assert RUNS[-1] == "dark"


@pytest.mark.parametrize("largest", ["photo_dark", "out_dark", "dark"])
def test_largest_run_wins(tmp_path, largest):
    def ringing(amplitude, name, phase):
        return lambda times: sine(times, amplitude, period(name), phase)

    extra = {name: ringing(0.1e-3 + 0.02e-3 * index, name, index) for index, name in enumerate(RUNS)}
    extra[largest] = ringing(0.8e-3, largest, 0.3)
    figures = measure.rings(write_folder(tmp_path, extra), WINDOWS)
    assert list(figures) == ["ring_mv"] + [f"ring_{name}_mv" for name in RUNS]
    rings = [figures[f"ring_{name}_mv"] for name in RUNS]
    assert len(set(np.round(rings, 3))) == len(RUNS)
    assert figures["ring_mv"] == max(rings) == figures[f"ring_{largest}_mv"]
    assert figures["ring_mv"] == pytest.approx(1.6, rel=0.02)


def test_clean_folder_reads_nothing(tmp_path):
    figures = measure.rings(write_folder(tmp_path), WINDOWS)
    assert figures["ring_mv"] < 0.1


# ------------------------------------------------------------------
# Bad input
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


def repeat_time(path):
    lines = path.read_text().splitlines()
    lines[101] = f"{lines[100].split()[0]} {lines[101].split()[1]}"
    path.write_text("\n".join(lines) + "\n")


def rewrite(path, select):
    times = window("out_10n")
    write_run(path, settling(times)[select], times[select])


# The out_10n window runs from 20 us + 10 / 1.125 MHz = 28.8889 us for
# 5 / 1.125 MHz = 4.4444 us.
SHORT = "the window is 2.88889e-05 to 3.33333e-05 s"


@pytest.mark.parametrize("spoil, message", [
    (lambda path: path.unlink(), "data file not found"),
    (lambda path: replace_line(path, 40, " 2.92000000e-05  8.1x-01 "), ":40: not a number"),
    (lambda path: replace_line(path, 40, " 2.92000000e-05 "), ":40: expected 2 numbers"),
    (lambda path: replace_line(path, 40, " 2.92000000e-05  6.2e-01  1.0 "), ":40: expected 2 numbers"),
    (lambda path: replace_line(path, 40, " 2.92000000e-05  nan "), ":40: value is not finite"),
    (lambda path: replace_line(path, 40, " 2.92000000e-05  inf "), ":40: value is not finite"),
    (lambda path: replace_line(path, 1, " time            v(photo)       "), ":1: expected the header"),
    (lambda path: path.write_text(HEADER + "\n"), "no data"),
    (lambda path: path.write_text(""), "no data"),
    (swap_times, "time does not rise"),
    (repeat_time, "time does not rise"),
    (lambda path: rewrite(path, slice(0, 251)), SHORT),
    (lambda path: rewrite(path, slice(10, None)), SHORT),
    (lambda path: rewrite(path, slice(None, None, 2)), "251 points in the window, fewer than 400"),
])
def test_bad_run_fails(tmp_path, spoil, message):
    rewrite(tmp_path / "kick_out_10n.dat", slice(None))
    spoil(tmp_path / "kick_out_10n.dat")
    with pytest.raises(measure.MeasureError) as raised:
        measure.rings(tmp_path, {"out_10n": WINDOWS["out_10n"]})
    assert str(tmp_path / "kick_out_10n.dat") in str(raised.value)
    assert message in str(raised.value)


def test_bad_run_among_good_ones_is_named(tmp_path):
    write_folder(tmp_path)
    replace_line(tmp_path / "kick_out_10n.dat", 40, " 2.92000000e-05  nan ")
    with pytest.raises(measure.MeasureError) as raised:
        measure.rings(tmp_path, WINDOWS)
    assert f"{tmp_path / 'kick_out_10n.dat'}:40: value is not finite" in str(raised.value)


def test_headless_file_fails(tmp_path):
    times = window("dark")
    path = write_run(tmp_path / "kick_dark.dat", decline(times), times)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(measure.MeasureError, match="kick_dark.dat:1: expected the header"):
        measure.ring(path, *WINDOWS["dark"], measure.logarithm)


def test_first_point_after_the_tran_start_is_read(tmp_path):
    # ngspice writes its first point up to one step after the tran start
    times = window("out_10n")
    times[0] += 0.5 * (times[1] - times[0])
    assert ring(tmp_path, settling(times), "out_10n", times) < 0.1


@pytest.mark.parametrize("start, stop", [(1.0, 1.0), (1.0, 0.5), (-0.1, 0.5)])
def test_empty_window_fails(tmp_path, start, stop):
    times = window("dark")
    path = write_run(tmp_path / "kick_dark.dat", decline(times), times)
    with pytest.raises(measure.MeasureError, match="kick_dark.dat: window .* is empty"):
        measure.ring(path, start, stop, measure.logarithm)


def test_no_runs_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no kick runs"):
        measure.rings(tmp_path, {})
