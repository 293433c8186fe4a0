# ------------------------------------------------------------------
# test_verify.py    swing reader, comparison and rungm verify ota
# ------------------------------------------------------------------
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rungm import corners, tables, verify

ROOT   = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"

FIGURES = ("dc_gain_db", "ugbw_mhz", "i_active_ua", "gm_us", "swing_v")

# synthetic transfer vod = Vs tanh(A vid / Vs), 1 uV steps to 2 mV either side
GAIN   = 3000.0
STEP   = 1e-6
LIMIT  = 2e-3
HEADER = "v-sweep v(outp) v(outn)"

# The gain A sech^2 is half of A where tanh^2 = 1/2, so at
# vod = Vs sqrt(1/2), and each side moves half of that.
#   Vs = 0.8 V: 0.8 * 0.707107 / 2 = 0.282843 V
#   Vs = 1.2 V: 1.2 * 0.707107 / 2 = 0.424264 V
SWING_NARROW = 0.282843
SWING_WIDE   = 0.424264

# the 6 dB point of Vs = 0.8 V: vid = 0.8 * atanh(sqrt(1/2)) / 3000 = 0.235 mV
NARROW_VID   = 0.235e-3


def sweep(start=-LIMIT, stop=LIMIT, step=STEP):
    return np.linspace(start, stop, round((stop - start) / step) + 1)


def transfer(vid, positive_v, negative_v, offset=0.0):
    """Vs tanh(A x / Vs), with its own Vs towards positive and towards negative vod."""
    x = GAIN * (vid - offset)
    return np.where(x >= 0, positive_v * np.tanh(x / positive_v), negative_v * np.tanh(x / negative_v))


def write_sweep(path, vid, vod, header=HEADER):
    rows = [f"{value:.9e} {0.9 + out / 2:.12e} {0.9 - out / 2:.12e}" for value, out in zip(vid, vod)]
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def swing_of(tmp_path, vid, vod, **options):
    return verify.swing(write_sweep(tmp_path / "swing.dat", vid, vod, **options))


# ------------------------------------------------------------------
# Swing reader
# ------------------------------------------------------------------
def test_swing_of_an_even_transfer(tmp_path):
    vid = sweep()
    found = swing_of(tmp_path, vid, transfer(vid, 0.8, 0.8))
    assert found["swing_v"] == pytest.approx(SWING_NARROW, rel=1e-4)
    assert found["swing_positive_v"] == pytest.approx(SWING_NARROW, rel=1e-4)
    assert found["swing_negative_v"] == pytest.approx(SWING_NARROW, rel=1e-4)
    assert found["gain_balance"] == pytest.approx(GAIN, rel=1e-4)
    assert found["offset_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("positive_v, negative_v, positive, negative", [
    (0.8, 1.2, SWING_NARROW, SWING_WIDE),
    (1.2, 0.8, SWING_WIDE, SWING_NARROW),
])
def test_swing_is_the_lesser_side(tmp_path, positive_v, negative_v, positive, negative):
    vid = sweep()
    found = swing_of(tmp_path, vid, transfer(vid, positive_v, negative_v))
    assert found["swing_positive_v"] == pytest.approx(positive, rel=1e-4)
    assert found["swing_negative_v"] == pytest.approx(negative, rel=1e-4)
    assert found["swing_v"] == pytest.approx(SWING_NARROW, rel=1e-4)


@pytest.mark.parametrize("offset", [0.3172e-3, -0.4519e-3])
def test_swing_is_taken_from_balance_under_an_offset(tmp_path, offset):
    vid = sweep()
    found = swing_of(tmp_path, vid, transfer(vid, 0.8, 1.2, offset))
    assert found["offset_v"] == pytest.approx(offset, abs=1e-9)
    assert found["gain_balance"] == pytest.approx(GAIN, rel=1e-4)
    assert found["swing_positive_v"] == pytest.approx(SWING_NARROW, rel=1e-4)
    assert found["swing_negative_v"] == pytest.approx(SWING_WIDE, rel=1e-4)
    assert found["swing_v"] == pytest.approx(SWING_NARROW, rel=1e-4)


@pytest.mark.parametrize("start, stop, positive_v, negative_v, direction", [
    (-LIMIT, 0.2e-3, 0.8, 0.8, "positive"),
    (-0.2e-3, LIMIT, 0.8, 0.8, "negative"),
])
def test_sweep_short_of_the_6_db_point_fails(tmp_path, start, stop, positive_v, negative_v, direction):
    vid = sweep(start, stop)
    with pytest.raises(verify.VerifyError, match=f"never falls 6 dB .* towards {direction} vod"):
        swing_of(tmp_path, vid, transfer(vid, positive_v, negative_v))


def test_least_point_count_passes(tmp_path):
    # 1000 points over 4 mV are 4.004 uV apart, 58 or more steps to each 6 dB point
    vid = np.linspace(-LIMIT, LIMIT, verify.SWING_POINTS)
    found = swing_of(tmp_path, vid, transfer(vid, 0.8, 0.8))
    assert found["swing_v"] == pytest.approx(SWING_NARROW, rel=1e-3)


def test_too_few_points_fail(tmp_path):
    vid = np.linspace(-LIMIT, LIMIT, verify.SWING_POINTS - 1)
    with pytest.raises(verify.VerifyError, match="999 points, fewer than 1000"):
        swing_of(tmp_path, vid, transfer(vid, 0.8, 0.8))


def test_coarse_sweep_fails(tmp_path):
    # 8 uV steps leave 29 gain samples, at 4 to 228 uV, before the 6 dB point
    vid = sweep(-20e-3, 20e-3, 8e-6)
    with pytest.raises(verify.VerifyError, match="29 steps from balance .* fewer than 50"):
        swing_of(tmp_path, vid, transfer(vid, 0.8, 0.8))


def test_vod_that_never_crosses_zero_fails(tmp_path):
    vid = sweep()
    with pytest.raises(verify.VerifyError, match="never crosses 0"):
        swing_of(tmp_path, vid, transfer(vid, 0.8, 0.8, offset=3e-3))


def test_inverted_gain_fails(tmp_path):
    # the step either side of balance reads -3000 sech^2(3000 * 0.5 uV / 0.8) = -2999.99
    vid = sweep()
    with pytest.raises(verify.VerifyError, match="gain at balance is -2999.99, not positive"):
        swing_of(tmp_path, vid, -transfer(vid, 0.8, 0.8))


def test_second_crossing_fails(tmp_path):
    vid = sweep()
    vod = transfer(vid, 0.8, 0.8) - 0.9 * np.exp(-((vid - 1e-3) / 0.1e-3) ** 2)
    with pytest.raises(verify.VerifyError, match="crosses 0 at .* and again"):
        swing_of(tmp_path, vid, vod)


def test_missing_swing_file_fails(tmp_path):
    with pytest.raises(verify.VerifyError, match="data file not found"):
        verify.swing(tmp_path / "swing.dat")


@pytest.mark.parametrize("row, message", [
    ("1.0e-3 0.9 garbled", "not a number"),
    ("1.0e-3 0.9", "expected 3 numbers"),
    ("1.0e-3 nan 0.9", "not finite"),
    ("1.0e-3 0.9 inf", "not finite"),
])
def test_garbled_swing_row_fails(tmp_path, row, message):
    vid = sweep()
    path = write_sweep(tmp_path / "swing.dat", vid, transfer(vid, 0.8, 0.8))
    lines = path.read_text().splitlines()
    lines[2000] = row
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(verify.VerifyError, match=message):
        verify.swing(path)


def test_wrong_swing_header_fails(tmp_path):
    vid = sweep()
    with pytest.raises(verify.VerifyError, match="expected the header"):
        swing_of(tmp_path, vid, transfer(vid, 0.8, 0.8), header="frequency v(outp) v(outn)")


def test_sweep_that_does_not_rise_fails(tmp_path):
    vid = sweep()
    vid[3000] = vid[2999]
    with pytest.raises(verify.VerifyError, match="does not rise"):
        swing_of(tmp_path, vid, transfer(vid, 0.8, 0.8))


# ------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------
def figures(dc_gain_db=68.0, ugbw_mhz=12.0, i_active_ua=35.0, gm_us=160.0, swing_v=0.4):
    return {"dc_gain_db": dc_gain_db, "ugbw_mhz": ugbw_mhz, "i_active_ua": i_active_ua, "gm_us": gm_us,
            "swing_v": swing_v}


def write_predictions(path, entries):
    path.write_text(json.dumps({"corners": entries}))
    return path


def test_predictions_are_read(tmp_path):
    path = write_predictions(tmp_path / "ota.json", {"tt": figures(), "ss": figures(swing_v=0.43)})
    found = verify.read_predictions(path, ["tt", "ss"])
    assert found == {"tt": figures(), "ss": figures(swing_v=0.43)}


def test_missing_predictions_fail(tmp_path):
    with pytest.raises(verify.VerifyError, match="no predictions; run 'rungm size ota' first"):
        verify.read_predictions(tmp_path / "ota.json", ["tt"])


def test_garbled_predictions_fail(tmp_path):
    path = tmp_path / "ota.json"
    path.write_text('{"corners": {"tt": {"dc_gain_db": 68.0,')
    with pytest.raises(verify.VerifyError, match="unreadable predictions"):
        verify.read_predictions(path, ["tt"])


def test_missing_corner_fails(tmp_path):
    path = write_predictions(tmp_path / "ota.json", {"tt": figures()})
    with pytest.raises(verify.VerifyError, match="no predictions at ss"):
        verify.read_predictions(path, ["tt", "ss"])


@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("value", [math.nan, math.inf, "0.4", None, True])
def test_figure_that_is_not_a_number_fails(tmp_path, name, value):
    entry = figures()
    entry[name] = value
    path = write_predictions(tmp_path / "ota.json", {"tt": figures(), "ss": entry})
    with pytest.raises(verify.VerifyError, match=f"{name} at ss is .*, not a number"):
        verify.read_predictions(path, ["tt", "ss"])


def test_missing_figure_fails(tmp_path):
    entry = figures()
    del entry["swing_v"]
    path = write_predictions(tmp_path / "ota.json", {"tt": entry})
    with pytest.raises(verify.VerifyError, match="swing_v at tt is None, not a number"):
        verify.read_predictions(path, ["tt"])


# ------------------------------------------------------------------
# Differences and verdict
# ------------------------------------------------------------------
@pytest.mark.parametrize("low_db, expected", [
    (1.6, -0.16824),
    (2.0, -0.20567),
])
def test_db_difference_is_of_the_linear_gains(low_db, expected):
    # 10^(-1.6/20) - 1 = 0.83176 - 1, 10^(-2/20) - 1 = 0.79433 - 1
    assert verify.difference("dB", 68.0 - low_db, 68.0) == pytest.approx(expected, abs=1e-5)


def test_ratio_difference():
    assert verify.difference("ratio", 0.45, 0.36) == pytest.approx(0.25)
    assert verify.difference("swing", 0.27, 0.36) == pytest.approx(-0.25)


def simulated_figures(**changes):
    values = {"gain_db": 68.0, "ugbw_mhz": 12.0, "i_active_ua": 35.0, "gm_input_us": 160.0, "swing_v": 0.4}
    values.update(changes)
    return values


# predicted against the simulated figures above: dB gains 68.0 + x
# are 10^(x/20) - 1 apart, the other kinds predicted / simulated - 1
@pytest.mark.parametrize("name, value, within", [
    ("dc_gain_db",  68.0 + 1.55, True),     # +19.5%
    ("dc_gain_db",  68.0 + 1.62, False),    # +20.5%
    ("dc_gain_db",  68.0 - 1.90, True),     # -19.65%
    ("dc_gain_db",  68.0 - 1.96, False),    # -20.2%
    ("ugbw_mhz",    12.0 * 1.19, True),
    ("ugbw_mhz",    12.0 * 1.21, False),
    ("ugbw_mhz",    12.0 * 0.81, True),
    ("ugbw_mhz",    12.0 * 0.79, False),
    ("i_active_ua", 35.0 * 1.19, True),
    ("i_active_ua", 35.0 * 1.21, False),
    ("i_active_ua", 35.0 * 0.81, True),
    ("i_active_ua", 35.0 * 0.79, False),
    ("gm_us",       160.0 * 1.19, True),
    ("gm_us",       160.0 * 1.21, False),
    ("gm_us",       160.0 * 0.81, True),
    ("gm_us",       160.0 * 0.79, False),
    ("swing_v",     0.4 * 1.29,  True),
    ("swing_v",     0.4 * 1.31,  False),
    ("swing_v",     0.4 * 0.91,  True),
    ("swing_v",     0.4 * 0.89,  False),
])
def test_agreement_bound_of_each_figure(name, value, within):
    predicted = {"tt": figures(**{name: value})}
    rows, agreed = verify.compare(predicted, {"tt": simulated_figures()})
    assert agreed is within
    assert [row[-1] for row in rows] == [row[1] != name or within for row in rows]


def test_agreeing_figures_pass():
    predicted = {corner: figures() for corner in ("tt", "ss")}
    rows, agreed = verify.compare(predicted, {corner: simulated_figures() for corner in ("tt", "ss")})
    assert agreed is True
    assert [(row[0], row[1]) for row in rows] == [(corner, name) for corner in ("tt", "ss") for name in FIGURES]


SIMULATED_NAME = {"dc_gain_db": "gain_db", "gm_us": "gm_input_us"}


@pytest.mark.parametrize("corner, name", [
    ("tt", "dc_gain_db"),
    ("tt", "swing_v"),
    ("ss", "ugbw_mhz"),
    ("ss", "gm_us"),
    ("ss", "swing_v"),
])
def test_one_failing_row_fails_the_verdict(corner, name):
    predicted = {"tt": figures(), "ss": figures()}
    simulated = {"tt": simulated_figures(), "ss": simulated_figures()}
    simulated[corner][SIMULATED_NAME.get(name, name)] *= 2
    rows, agreed = verify.compare(predicted, simulated)
    assert agreed is False
    assert [(row[0], row[1]) for row in rows if not row[-1]] == [(corner, name)]


def test_non_positive_simulated_swing_fails():
    with pytest.raises(verify.VerifyError, match="swing_v at tt is 0, not positive"):
        verify.compare({"tt": figures()}, {"tt": simulated_figures(swing_v=0.0)})


# ------------------------------------------------------------------
# rungm verify ota
# ------------------------------------------------------------------
def rungm(project, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "rungm.cli", "--root", str(project), *arguments],
                          cwd=project, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, f"rungm {' '.join(arguments)} exited {done.returncode}:\n{done.stdout}{done.stderr}"
    return done.stdout


def test_verify_command_at_tt(tmp_path):
    project = tmp_path / "project"
    for folder in ("templates", "sizing"):
        shutil.copytree(ROOT / folder, project / folder)

    # A missing table raises here, so the test fails rather than skips.
    (project / "build" / "tables").mkdir(parents=True)
    for corner in corners.CORNERS:
        for path in (tables.fet_path(TABLES, corner), tables.pnp_path(TABLES, corner)):
            shutil.copy(path, project / "build" / "tables" / path.name)

    rungm(project, "size", "ota")
    rungm(project, "netlist")
    output = rungm(project, "verify", "ota", "--corner", "tt").splitlines()

    rows = [line.split() for line in output if line.startswith("tt ")]
    assert [row[1] for row in rows] == list(FIGURES)
    for row in rows:
        assert len(row) == 5, row
        assert all(math.isfinite(float(text)) for text in row[2:4])
    assert output[-1] == "verify ota: PASS"
