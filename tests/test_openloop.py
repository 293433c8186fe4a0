# ------------------------------------------------------------------
# test_openloop.py    OTA open-loop gain, bandwidth and margin
# ------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from rungm import measure, spice

ROOT = Path(__file__).resolve().parent.parent

# header line as ngspice 45 writes it for wrdata of v(outp) v(outn) after
# an AC run, with wr_singlescale and wr_vecnames set
HEADER = " frequency       v(outp)         v(outp)         v(outn)         v(outn)        "

# The differential gain is split unequally between the outputs and both
# carry a common-mode part, so only v(outp) - v(outn) reads it.
OUTP_SHARE  = 0.6
COMMON_MODE = 0.25
COMMON_POLE = 1e5

PER_DECADE  = 20


# ------------------------------------------------------------------
# Response files
# ------------------------------------------------------------------
def sweep(last_decade=10.0):
    """Points of ac dec 20 from 1 Hz up to 10^last_decade Hz."""
    return 10.0 ** (np.arange(round(PER_DECADE * last_decade) + 1) / PER_DECADE)


def response(frequency, gain, poles, zeros=()):
    """gain times (1 + j f/z) over (1 + j f/p) for real poles and zeros in Hz."""
    jf = 1j * np.asarray(frequency, dtype=float)
    value = gain * np.ones_like(jf)
    for pole in poles:
        value = value / (1 + jf / pole)
    for zero in zeros:
        value = value * (1 + jf / zero)
    return value


def hand_phase(frequency, poles, zeros=()):
    """Phase of response() in degrees, summed term by term from 0 at DC."""
    return (sum(math.degrees(math.atan(frequency / zero)) for zero in zeros)
            - sum(math.degrees(math.atan(frequency / pole)) for pole in poles))


def unity(gain, poles, zeros, low, high):
    """Frequency between low and high where the magnitude of response() is 1."""
    return brentq(lambda f: abs(response([f], gain, poles, zeros)[0]) - 1.0, low, high, rtol=1e-13)


def rows(frequency, differential, swapped=False):
    common = COMMON_MODE / (1 + 1j * np.asarray(frequency) / COMMON_POLE)
    outp = common + OUTP_SHARE * differential
    outn = common - (1 - OUTP_SHARE) * differential
    if swapped:
        outp, outn = outn, outp
    return ["".join(f"{value: .8e} " for value in (f, p.real, p.imag, n.real, n.imag))
            for f, p, n in zip(frequency, outp, outn)]


def write(path, frequency, differential, swapped=False, header=HEADER):
    lines = ([header] if header is not None else []) + rows(frequency, differential, swapped)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_single_pole(path, frequency=None):
    frequency = sweep() if frequency is None else frequency
    return write(path, frequency, response(frequency, 1000.0, [1e4]))


# ------------------------------------------------------------------
# Known responses
# ------------------------------------------------------------------
# Linear interpolation over h = 1/20 decade misses a crossing by at most
# h^2/8 = 3.1e-4 decade^2 times the curvature of log|H| against log f over
# its slope, and misses the phase by its slope times that plus h^2/8 times
# its own curvature.  Each test gives that bound for its response and a
# tolerance above it.

def test_single_pole(tmp_path):
    # A0 / (1 + j f/fp) with A0 = 1000 and fp = 10 kHz crosses unity at
    # fp sqrt(A0^2 - 1) = 9.9999950 MHz, where the phase is
    # -atan(sqrt(A0^2 - 1)), so the margin is 90 + atan(1 / sqrt(A0^2 - 1))
    # = 90.0573 degrees.  A thousand times above the pole the curvature is
    # 5e-6 per decade and the bound near 2e-9, so the nine digits of the
    # file (1e-8) set the tolerances.
    gain, pole = 1000.0, 1e4
    figures = measure.openloop(write_single_pole(tmp_path / "openloop.dat"))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain) - 10 * math.log10(1 + (1 / pole) ** 2), abs=1e-6)
    assert figures["gain_db"] == pytest.approx(60.00, abs=1e-6)
    assert figures["ugbw_mhz"] == pytest.approx(1e-6 * pole * math.sqrt(gain ** 2 - 1), rel=1e-6)
    assert figures["pm_deg"] == pytest.approx(90 + math.degrees(math.atan(1 / math.sqrt(gain ** 2 - 1))), abs=1e-4)
    assert figures["pm_deg"] == pytest.approx(90.0573, abs=1e-4)


def test_second_pole_at_the_crossing(tmp_path):
    # With p2 = fp sqrt(A0^2/2 - 1) = 7.0710607 MHz, |H(p2)| =
    # A0 / (sqrt(A0^2/2) sqrt(2)) = 1, so the crossing sits on the second
    # pole and the margin is 45 + atan(1 / sqrt(A0^2/2 - 1)) = 45.0810
    # degrees.  There log|H| falls 1.5 per decade and bends by 1.15 per
    # decade, a bound of 2.4e-4 decade (0.055 %), and the phase moves
    # 66 degrees a decade, a bound of 0.021 degrees.
    gain, first = 1000.0, 1e4
    second = first * math.sqrt(gain ** 2 / 2 - 1)
    frequency = sweep()
    figures = measure.openloop(write(tmp_path / "openloop.dat", frequency, response(frequency, gain, [first, second])))
    assert figures["ugbw_mhz"] == pytest.approx(1e-6 * second, rel=1e-3)
    assert figures["ugbw_mhz"] == pytest.approx(7.0711, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(45 + math.degrees(math.atan(1 / math.sqrt(gain ** 2 / 2 - 1))), abs=0.03)
    assert figures["pm_deg"] == pytest.approx(45.081, abs=0.03)


def test_phase_past_minus_180_before_the_crossing(tmp_path):
    # 1000 / ((1 + j f/10 kHz)(1 + j f/1 MHz)^2) passes -180 degrees just
    # above 1 MHz, where |H| is still about 5.  With x = f / 1 MHz the crossing
    # nearly solves 100 x (1 + x^2) = 1000, x = 2, so the phase there is
    # -90 - 2 atan(2) = -216.9 degrees and the margin about -37.  The
    # bound is 1.8e-4 decade (0.041 %) and 0.07 degrees.
    gain, poles = 1000.0, [1e4, 1e6, 1e6]
    frequency = sweep()
    figures = measure.openloop(write(tmp_path / "openloop.dat", frequency, response(frequency, gain, poles)))
    crossing = unity(gain, poles, (), 1e6, 1e7)
    assert crossing == pytest.approx(2e6, rel=1e-3)
    assert hand_phase(1.1e6, poles) < -180
    assert abs(response([1.1e6], gain, poles)[0]) > 4
    assert figures["ugbw_mhz"] == pytest.approx(1e-6 * crossing, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(180 + hand_phase(crossing, poles), abs=0.1)
    assert -37.0 < figures["pm_deg"] < -36.0


@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
def test_crossing_at_the_end_of_the_sweep(tmp_path, share, passes):
    # sweep from 1 Hz to 10 MHz, single pole crossing at share times 10 MHz
    gain, last = 1000.0, 1e7
    pole = share * last / math.sqrt(gain ** 2 - 1)
    frequency = sweep(7.0)
    path = write(tmp_path / "openloop.dat", frequency, response(frequency, gain, [pole]))
    if passes:
        figures = measure.openloop(path)
        assert figures["ugbw_mhz"] == pytest.approx(1e-6 * share * last, rel=1e-6)
        assert figures["pm_deg"] == pytest.approx(90 + math.degrees(math.atan(1 / math.sqrt(gain ** 2 - 1))), abs=1e-4)
    else:
        with pytest.raises(measure.MeasureError, match=r"still 1 at the last point, 1e\+07 Hz"):
            measure.openloop(path)


# A pole at 1 kHz takes 60 dB down through unity at 1.07 MHz.  A double
# zero at 4 MHz lifts |H| back above unity near 15 MHz, and a double pole
# at 100 MHz brings it down for good near 609 MHz.  The margin belongs to
# that last crossing.  With the sweep cut at 10^8.8 Hz (631 MHz) the last
# crossing lies in the final step.  At 609 MHz log|H| falls 0.95 per
# decade and bends by 0.24, a bound of 7.8e-5 decade (0.018 %), and the
# phase bound is 0.032 degrees.
@pytest.mark.parametrize("last_decade", [10.0, 8.8])
def test_margin_at_the_last_of_two_crossings(tmp_path, last_decade):
    gain, poles, zeros = 1000.0, [1e3, 1e8, 1e8], [4e6, 4e6]
    frequency = sweep(last_decade)
    figures = measure.openloop(write(tmp_path / "openloop.dat", frequency, response(frequency, gain, poles, zeros)))
    first = unity(gain, poles, zeros, 1e5, 2e6)
    last = unity(gain, poles, zeros, 1e8, 10 ** 8.8)
    assert first == pytest.approx(1.07e6, rel=1e-2)
    assert last == pytest.approx(609e6, rel=1e-2)
    assert abs(response([1e7], gain, poles, zeros)[0]) < 1 < abs(response([1e8], gain, poles, zeros)[0])
    assert figures["ugbw_mhz"] == pytest.approx(1e-6 * last, rel=5e-4)
    assert figures["pm_deg"] == pytest.approx(180 + hand_phase(last, poles, zeros), abs=0.05)


# ------------------------------------------------------------------
# A file written by ngspice
# ------------------------------------------------------------------
# Each output is a transconductance of 0.1 mS into 5 Mohm and 2 pF, driven
# as the bench drives the OTA.
IDEAL_DECK = """\
ideal fully differential amplifier, open loop
vinp inp 0 dc 0.9 ac 0.5
vinn inn 0 dc 0.9 ac 0.5 180
gp 0 outp inp inn 1e-4
rp outp 0 5e6
cp outp 0 2p
gn 0 outn inn inp 1e-4
rn outn 0 5e6
cn outn 0 2p
.control
ac dec 20 1 10g
set wr_singlescale
set wr_vecnames
wrdata openloop.dat v(outp) v(outn)
.endc
.end
"""


def test_ngspice_file(tmp_path):
    # A0 = 2 gm R = 1000 and fp = 1 / (2 pi R C) = 15.915 kHz, so the
    # crossing is fp sqrt(A0^2 - 1) = 15.915 MHz and the margin
    # 90 + atan(1 / sqrt(A0^2 - 1)) = 90.0573 degrees.
    spice.run(IDEAL_DECK, tmp_path, [])
    gain, pole = 2 * 1e-4 * 5e6, 1 / (2 * math.pi * 5e6 * 2e-12)
    assert (tmp_path / "openloop.dat").read_text().splitlines()[0] == HEADER
    figures = measure.openloop(tmp_path / "openloop.dat")
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain) - 10 * math.log10(1 + (1 / pole) ** 2), abs=1e-6)
    assert figures["ugbw_mhz"] == pytest.approx(1e-6 * pole * math.sqrt(gain ** 2 - 1), rel=1e-6)
    assert figures["pm_deg"] == pytest.approx(90 + math.degrees(math.atan(1 / math.sqrt(gain ** 2 - 1))), abs=1e-4)


# ------------------------------------------------------------------
# Sense of the differential gain
# ------------------------------------------------------------------
def test_swapped_outputs_fail(tmp_path):
    frequency = sweep()
    path = write(tmp_path / "openloop.dat", frequency, response(frequency, 1000.0, [1e4]), swapped=True)
    with pytest.raises(measure.MeasureError, match=r"phase is \+180.0 degrees at 1 Hz.*inverted"):
        measure.openloop(path)


def test_inverted_past_minus_180_fails(tmp_path):
    # A negated gain with a slight lead at 1 Hz reads just below -180
    # degrees, the other side of the sign test.
    frequency = sweep()
    path = write(tmp_path / "openloop.dat", frequency, -response(frequency, 1000.0, [1e4], [1e3]))
    with pytest.raises(measure.MeasureError, match="phase is -179.9 degrees at 1 Hz.*inverted"):
        measure.openloop(path)


# The pole is placed so that its phase at 1 Hz, -atan(1 Hz / pole), is lowest_deg.
@pytest.mark.parametrize("lowest_deg, passes", [(-44.0, True), (-46.0, False)])
def test_pole_near_the_first_point(tmp_path, lowest_deg, passes):
    gain = 1e5
    pole = 1.0 / math.tan(math.radians(-lowest_deg))
    frequency = sweep()
    path = write(tmp_path / "openloop.dat", frequency, response(frequency, gain, [pole]))
    if passes:
        figures = measure.openloop(path)
        assert figures["gain_db"] == pytest.approx(20 * math.log10(gain * math.cos(math.radians(lowest_deg))), abs=1e-6)
        assert figures["ugbw_mhz"] == pytest.approx(1e-6 * pole * math.sqrt(gain ** 2 - 1), rel=1e-6)
    else:
        with pytest.raises(measure.MeasureError, match="phase is -46.0 degrees at 1 Hz"):
            measure.openloop(path)


# ------------------------------------------------------------------
# Responses that give no margin
# ------------------------------------------------------------------
@pytest.mark.parametrize("level", [0.5, 1.0])
def test_gain_at_or_below_unity_fails(tmp_path, level):
    frequency = sweep()
    path = write(tmp_path / "openloop.dat", frequency, np.full(len(frequency), level, dtype=complex))
    with pytest.raises(measure.MeasureError, match=f"gain is {level:.3g} at 1 Hz, not above unity"):
        measure.openloop(path)


def unity_at_the_first_point(path):
    """Rewrites the first point as outp = 0.5 and outn = -0.5, a gain of exactly 1."""
    lines = path.read_text().splitlines()
    lines[1] = " 1.00000000e+00  5.00000000e-01  0.00000000e+00 -5.00000000e-01  0.00000000e+00 "
    path.write_text("\n".join(lines) + "\n")
    return path


# Exactly 1 at 1 Hz, then a pole at 1 kHz takes it down, or a zero at
# 10 Hz lifts it to 1000 before poles at 10 kHz and 1 MHz bring it
# through unity near 1 GHz.
@pytest.mark.parametrize("poles, zeros", [([1e3], []), ([1e4, 1e6], [10.0])])
def test_gain_of_exactly_unity_at_the_first_point_fails(tmp_path, poles, zeros):
    frequency = sweep()
    path = write(tmp_path / "openloop.dat", frequency, response(frequency, 1.0, poles, zeros))
    with pytest.raises(measure.MeasureError, match=r"openloop.dat: the amplifier's gain is 1 at 1 Hz, not above unity"):
        measure.openloop(unity_at_the_first_point(path))


def test_gain_just_above_unity(tmp_path):
    # A0 = 1.001 and a pole at 1 MHz cross unity at fp sqrt(A0^2 - 1) =
    # 44.73 kHz, where the phase is -atan(0.04473) = -2.561 degrees.  So
    # low on the pole log|H| bends 4.6 times faster than it falls, a bound
    # of 1.4e-3 decade (0.33 %) and 0.012 degrees.
    gain, pole = 1.001, 1e6
    frequency = sweep()
    figures = measure.openloop(write(tmp_path / "openloop.dat", frequency, response(frequency, gain, [pole])))
    assert figures["gain_db"] == pytest.approx(0.00868, abs=1e-5)
    assert figures["ugbw_mhz"] == pytest.approx(1e-6 * pole * math.sqrt(gain ** 2 - 1), rel=5e-3)
    assert figures["ugbw_mhz"] == pytest.approx(0.04473, rel=5e-3)
    assert figures["pm_deg"] == pytest.approx(180 - 2.561, abs=0.03)


def test_no_crossing_inside_the_sweep_fails(tmp_path):
    # 1000 / (1 + j 100) = 10 at the last point, 1 MHz
    path = write_single_pole(tmp_path / "openloop.dat", sweep(6.0))
    with pytest.raises(measure.MeasureError, match=r"still 10 at the last point, 1e\+06 Hz"):
        measure.openloop(path)


def test_zero_gain_fails(tmp_path):
    frequency = sweep()
    differential = response(frequency, 1000.0, [1e4])
    differential[50] = 0
    with pytest.raises(measure.MeasureError, match="gain is zero at 316.228 Hz"):
        measure.openloop(write(tmp_path / "openloop.dat", frequency, differential))


def test_coarse_sweep_fails(tmp_path):
    # a resonance with Q = 20 at 3 MHz turns the phase by 133 degrees in
    # one step, just before the crossing near 4.5 MHz
    frequency = sweep()
    ratio = frequency / 3e6
    differential = response(frequency, 1000.0, [1e4]) / (1 + 1j * ratio / 20 - ratio ** 2)
    with pytest.raises(measure.MeasureError, match=r"the amplifier's phase moves 133 degrees between 2.81838e\+06 "
                                                   r"and 3.16228e\+06 Hz, too coarse a sweep to follow it"):
        measure.openloop(write(tmp_path / "openloop.dat", frequency, differential))


# The single pole of 1000 at 10 kHz turns 0.691 degrees from 89.1 to
# 100 kHz.  A lag added from 100 kHz up makes that one step 44.4 or 45.6
# degrees and leaves every other step below 3.3.  The margin at 10 MHz
# loses the lag.
@pytest.mark.parametrize("step_deg, passes", [(44.4, True), (45.6, False)])
def test_one_phase_step_near_the_limit(tmp_path, step_deg, passes):
    gain, pole = 1000.0, 1e4
    frequency = sweep()
    natural = hand_phase(frequency[99], [pole]) - hand_phase(frequency[100], [pole])
    assert natural == pytest.approx(0.691, abs=1e-3)
    lag = step_deg - natural
    differential = response(frequency, gain, [pole]) * np.where(frequency >= 1e5, np.exp(-1j * math.radians(lag)), 1)
    path = write(tmp_path / "openloop.dat", frequency, differential)
    if passes:
        figures = measure.openloop(path)
        assert figures["ugbw_mhz"] == pytest.approx(1e-6 * pole * math.sqrt(gain ** 2 - 1), rel=1e-6)
        assert figures["pm_deg"] == pytest.approx(90.0573 - lag, abs=1e-3)
        assert figures["pm_deg"] == pytest.approx(46.35, abs=0.01)
    else:
        with pytest.raises(measure.MeasureError, match=r"the amplifier's phase moves 46 degrees between 89125.1 "
                                                       r"and 100000 Hz, too coarse a sweep to follow it"):
            measure.openloop(path)


def test_phase_lead_at_the_crossing_fails(tmp_path):
    # A right-half-plane pole pair at 1 MHz (Q = 2) adds up to 180 degrees
    # of lead, so the phase near the crossing at 2.2 MHz is about +70.
    frequency = sweep()
    ratio = frequency / 1e6
    differential = response(frequency, 1000.0, [1e4]) / (1 - 1j * ratio / 2 - ratio ** 2)
    with pytest.raises(measure.MeasureError, match="leads past 0 degrees at its unity-gain crossing"):
        measure.openloop(write(tmp_path / "openloop.dat", frequency, differential))


# ------------------------------------------------------------------
# Garbled files
# ------------------------------------------------------------------
def edited(tmp_path, edit):
    path = write_single_pole(tmp_path / "openloop.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_field(line, index, text):
    fields = line.split()
    fields[index] = text
    return " ".join(fields)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="openloop.dat: data file not found"):
        measure.openloop(tmp_path / "openloop.dat")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:10] + [lines[10].replace("e", "x", 1)] + lines[11:], ":11: not a number"),
    (lambda lines: lines[:10] + [replace_field(lines[10], 1, "nan")] + lines[11:], ":11: value is not finite"),
    (lambda lines: lines[:10] + [replace_field(lines[10], 4, "-nan")] + lines[11:], ":11: value is not finite"),
    (lambda lines: lines[:10] + [replace_field(lines[10], 3, "inf")] + lines[11:], ":11: value is not finite"),
    (lambda lines: lines[:10] + [replace_field(lines[10], 0, "nan")] + lines[11:], ":11: value is not finite"),
    (lambda lines: lines[:10] + [replace_field(lines[10], 0, "inf")] + lines[11:], ":11: value is not finite"),
    (lambda lines: lines[:10] + [" ".join(lines[10].split()[:4])] + lines[11:], ":11: expected 5 numbers"),
    (lambda lines: lines[:10] + [lines[10] + " 1.0"] + lines[11:], ":11: expected 5 numbers"),
    (lambda lines: lines[:10] + [lines[11], lines[10]] + lines[12:], "frequency does not rise after 3.16228 Hz"),
    (lambda lines: lines[:10] + [lines[10], lines[10]] + lines[12:], "frequency does not rise after 2.81838 Hz"),
    (lambda lines: lines[:2], "fewer than two frequency points"),
    (lambda lines: lines[:1], "no data"),
    (lambda lines: lines[:1] + [replace_field(lines[1], 0, "0")] + lines[2:], "first frequency 0 Hz is not positive"),
])
def test_garbled_file_fails(tmp_path, edit, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.openloop(edited(tmp_path, edit))


# Without wr_singlescale ngspice repeats the frequency before v(outn);
# with the outputs listed in the other order the gain reads inverted.
@pytest.mark.parametrize("header", [
    " frequency       v(outn)         v(outn)         v(outp)         v(outp)        ",
    " frequency       v(outp)         v(outp)         frequency       v(outn)         v(outn)        ",
    " frequency       v(outp)         v(outp)",
    " time            v(outp)         v(outp)         v(outn)         v(outn)        ",
    None,
])
def test_wrong_header_fails(tmp_path, header):
    frequency = sweep()
    path = write(tmp_path / "openloop.dat", frequency, response(frequency, 1000.0, [1e4]), header=header)
    with pytest.raises(measure.MeasureError, match=r":1: expected the header 'frequency v\(outp\) v\(outp\) v\(outn\) v\(outn\)'"):
        measure.openloop(path)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def run_command(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "rungm.measure", "openloop", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


def test_command_prints_the_figures(tmp_path):
    # hand figures of the single pole, printed to four decimals
    done = run_command(write_single_pole(tmp_path / "response.dat"))
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    pairs = [line.split(" = ") for line in done.stdout.splitlines()]
    assert [name for name, _ in pairs] == ["gain_db", "ugbw_mhz", "pm_deg"]
    values = {name: float(value) for name, value in pairs}
    assert values["gain_db"] == pytest.approx(60.0, abs=1e-4)
    assert values["ugbw_mhz"] == pytest.approx(1e-2 * math.sqrt(1000.0 ** 2 - 1), abs=1e-4)
    assert values["pm_deg"] == pytest.approx(90 + math.degrees(math.atan(1 / math.sqrt(1000.0 ** 2 - 1))), abs=1e-4)


def test_command_reads_the_run_folder(tmp_path):
    write_single_pole(tmp_path / "openloop.dat")
    done = run_command(environment={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "gain_db = 60.0000"


@pytest.mark.parametrize("swapped", [False, True])
def test_command_fails_on_a_bad_file(tmp_path, swapped):
    if swapped:
        frequency = sweep()
        path = write(tmp_path / "openloop.dat", frequency, response(frequency, 1000.0, [1e4]), swapped=True)
    else:
        path = edited(tmp_path, lambda lines: lines[:10] + [replace_field(lines[10], 2, "nan")] + lines[11:])
    done = run_command(path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1
    assert done.stderr.startswith("measure: ")
