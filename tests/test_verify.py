# ------------------------------------------------------------------
# test_verify.py    swing reader, comparison and rungm verify ota
# ------------------------------------------------------------------
import json
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from rungm import corners, ota, render, spice, tables, verify

ROOT   = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"

FIGURES = ("dc_gain_db", "ugbw_mhz", "i_active_ua", "gm_us", "swing_v")

# synthetic transfer vod = Vs tanh(A vid / Vs), 1 uV steps to 5 mV either side
GAIN   = 3000.0
STEP   = 1e-6
LIMIT  = 5e-3
HEADER = "input v(outp) v(outn)"

# The gain A sech^2 is half of A where tanh^2 = 1/2, so at
# vod = Vs sqrt(1/2), and each side moves half of that.
#   Vs = 0.8 V: 0.8 * 0.707107 / 2 = 0.282843 V
#   Vs = 1.2 V: 1.2 * 0.707107 / 2 = 0.424264 V
SWING_NARROW = 0.282843
SWING_WIDE   = 0.424264

# input at the 6 dB point, vid = Vs atanh(sqrt(1/2)) / A
#   Vs = 0.8 V: 0.8 * 0.881374 / 3000 = 0.235033 mV
#   Vs = 1.2 V: 1.2 * 0.881374 / 3000 = 0.352549 mV
NARROW_VID   = 0.235033e-3
WIDE_VID     = 0.352549e-3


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
    assert found["input_positive_v"] == pytest.approx(NARROW_VID, rel=1e-4)
    assert found["input_negative_v"] == pytest.approx(NARROW_VID, rel=1e-4)
    assert found["gain_balance"] == pytest.approx(GAIN, rel=1e-4)
    assert found["offset_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("positive_v, negative_v, positive, negative, positive_vid, negative_vid", [
    (0.8, 1.2, SWING_NARROW, SWING_WIDE, NARROW_VID, WIDE_VID),
    (1.2, 0.8, SWING_WIDE, SWING_NARROW, WIDE_VID, NARROW_VID),
])
def test_swing_is_the_lesser_side(tmp_path, positive_v, negative_v, positive, negative, positive_vid, negative_vid):
    vid = sweep()
    found = swing_of(tmp_path, vid, transfer(vid, positive_v, negative_v))
    assert found["swing_positive_v"] == pytest.approx(positive, rel=1e-4)
    assert found["swing_negative_v"] == pytest.approx(negative, rel=1e-4)
    assert found["input_positive_v"] == pytest.approx(positive_vid, rel=1e-4)
    assert found["input_negative_v"] == pytest.approx(negative_vid, rel=1e-4)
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


# Sweep limits on each side, from -start and stop against 10 times the
# input of that side's 6 dB point (2.35033 mV at Vs = 0.8 V, 3.52549 mV
# at Vs = 1.2 V).
@pytest.mark.parametrize("start, stop, positive_v, negative_v, failing", [
    (-LIMIT,  2.36e-3, 0.8, 0.8, None),
    (-LIMIT,  2.34e-3, 0.8, 0.8, "positive"),
    (-2.36e-3, LIMIT,  0.8, 0.8, None),
    (-2.34e-3, LIMIT,  0.8, 0.8, "negative"),
    (-3.53e-3, 2.36e-3, 0.8, 1.2, None),
    (-3.52e-3, 2.36e-3, 0.8, 1.2, "negative"),
    (-2.36e-3, 3.53e-3, 1.2, 0.8, None),
    (-2.36e-3, 3.52e-3, 1.2, 0.8, "positive"),
])
def test_sweep_reach_past_the_6_db_points(tmp_path, start, stop, positive_v, negative_v, failing):
    vid = sweep(start, stop)
    vod = transfer(vid, positive_v, negative_v)
    if failing is None:
        found = swing_of(tmp_path, vid, vod)
        assert found["swing_v"] == pytest.approx(SWING_NARROW, rel=1e-4)
        return
    with pytest.raises(verify.VerifyError, match=f"towards {failing} vod, 9.9[0-9] times the .* fewer than 10"):
        swing_of(tmp_path, vid, vod)


# 1001 points over 5 mV are 5 uV apart.  Vs puts the 6 dB point at 49.9
# or 49.4 steps from balance, vid = steps * 5 uV, Vs = vid * 3000 / 0.881374,
# with gain samples half a step either side of balance.
@pytest.mark.parametrize("steps, passes", [(49.9, True), (49.4, False)])
def test_least_sweep(tmp_path, steps, passes):
    vid = np.linspace(-2.5e-3, 2.5e-3, verify.SWING_POINTS)
    swing_side = steps * 5e-6 * GAIN / math.atanh(math.sqrt(0.5))
    vod = transfer(vid, swing_side, swing_side)
    if passes:
        found = swing_of(tmp_path, vid, vod)
        assert found["input_positive_v"] == pytest.approx(steps * 5e-6, rel=1e-3)
        assert found["input_negative_v"] == pytest.approx(steps * 5e-6, rel=1e-3)
        return
    with pytest.raises(verify.VerifyError, match="49 steps from balance .* fewer than 50"):
        swing_of(tmp_path, vid, vod)


def test_too_few_points_fail(tmp_path):
    vid = np.linspace(-LIMIT, LIMIT, verify.SWING_POINTS - 1)
    with pytest.raises(verify.VerifyError, match="1000 points, fewer than 1001"):
        swing_of(tmp_path, vid, transfer(vid, 0.8, 0.8))


def test_coarse_sweep_fails(tmp_path):
    # 8 uV steps leave 29 gain samples, at 4 to 228 uV, before the 6 dB point
    vid = sweep(-20e-3, 20e-3, 8e-6)
    with pytest.raises(verify.VerifyError, match="29 steps from balance .* fewer than 50"):
        swing_of(tmp_path, vid, transfer(vid, 0.8, 0.8))


def test_vod_that_never_crosses_zero_fails(tmp_path):
    vid = sweep()
    with pytest.raises(verify.VerifyError, match="never crosses 0"):
        swing_of(tmp_path, vid, transfer(vid, 0.8, 0.8, offset=6e-3))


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
# Age of the predictions
# ------------------------------------------------------------------
@pytest.mark.parametrize("lag_ns, refused", [(1, True), (0, False), (-1, False)])
def test_predictions_older_than_the_sizing_are_refused(tmp_path, lag_ns, refused):
    sizing = tmp_path / "ota.toml"
    sizing.write_text("")
    predictions = write_predictions(tmp_path / "ota.json", {"tt": figures()})
    written = 1_700_000_000_000_000_000
    os.utime(sizing, ns=(written, written))
    os.utime(predictions, ns=(written - lag_ns, written - lag_ns))
    if refused:
        with pytest.raises(verify.VerifyError, match="predictions older than .*; run 'rungm size ota'"):
            verify.check_predictions_age(predictions, sizing)
    else:
        verify.check_predictions_age(predictions, sizing)


# ------------------------------------------------------------------
# rungm verify ota
# ------------------------------------------------------------------
def run_rungm(project, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "rungm.cli", "--root", str(project), *arguments],
                          cwd=project, env=environment, capture_output=True, text=True)


def rungm(project, *arguments):
    done = run_rungm(project, *arguments)
    assert done.returncode == 0, f"rungm {' '.join(arguments)} exited {done.returncode}:\n{done.stdout}{done.stderr}"
    return done.stdout


def edit_sizing(project, change):
    path = project / "sizing" / "ota.toml"
    with open(path, "rb") as handle:
        sizing = tomllib.load(handle)
    change(sizing)
    path.write_text(ota.sizing_text(sizing))


def half_tail(sizing):
    sizing["fet"]["MT"]["count"] //= 2


def narrow_input_pair(sizing):
    for name in ("MIP", "MIN"):
        sizing["fet"][name]["w"] *= 0.9


def table_rows(output):
    """Printed rows by corner and figure, as predicted, simulated and difference in %."""
    rows = {}
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] in corners.CORNERS:
            assert len(fields) == 5 or fields[5] == "outside", line
            rows[fields[0], fields[1]] = tuple(float(text.rstrip("%")) for text in fields[2:5])
    return rows


VERIFIED_CORNERS = ("tt", "ff_hot")


@pytest.fixture(scope="module")
def verified(tmp_path_factory):
    """Project sized and verified at tt and ff_hot, after a netlist run on another sizing."""
    project = tmp_path_factory.mktemp("verify") / "project"
    for folder in ("templates", "sizing"):
        shutil.copytree(ROOT / folder, project / folder)

    # A missing table raises here, so the test fails rather than skips.
    (project / "build" / "tables").mkdir(parents=True)
    for corner in corners.CORNERS:
        for path in (tables.fet_path(TABLES, corner), tables.pnp_path(TABLES, corner)):
            shutil.copy(path, project / "build" / "tables" / path.name)

    # build/cells left from a sizing with half the tail units
    edit_sizing(project, half_tail)
    rungm(project, "netlist")
    rungm(project, "size", "ota")

    arguments = [option for corner in VERIFIED_CORNERS for option in ("--corner", corner)]
    return project, run_rungm(project, "verify", "ota", *arguments)


def test_verify_command(verified):
    _, done = verified
    assert done.returncode == 0, done.stdout + done.stderr
    rows = table_rows(done.stdout)
    assert list(rows) == [(corner, name) for corner in VERIFIED_CORNERS for name in FIGURES]
    assert all(math.isfinite(value) for row in rows.values() for value in row)
    assert done.stdout.splitlines()[-1] == "verify ota: PASS"


# Simulated at ff_hot against tt in the last landing: active current 1.41
# times, unity-gain frequency and input gm 1.21 times, swing 0.86 times.
# The tt models at both corners give 1.
@pytest.mark.parametrize("name, least, greatest", [
    ("i_active_ua", 1.25, 1.6),
    ("ugbw_mhz",    1.1,  1.35),
    ("gm_us",       1.1,  1.35),
    ("swing_v",     0.75, 0.95),
])
def test_runs_are_at_their_corner(verified, name, least, greatest):
    rows = table_rows(verified[1].stdout)
    assert least <= rows["ff_hot", name][1] / rows["tt", name][1] <= greatest


# With 3 of the 7 tail units the input gm at tt falls to 77 uS, against
# 167 uS simulated and 162 uS predicted for the sized cell.
def test_netlist_of_an_older_sizing_is_not_simulated(verified):
    project, done = verified
    cell = (project / "build" / "cells" / "ota.spice").read_text()
    with open(project / "sizing" / "ota.toml", "rb") as handle:
        units = tomllib.load(handle)["fet"]["MT"]["count"]
    assert sum(line.startswith("XMT_") for line in cell.splitlines()) == units // 2

    # the input gm of the sized cell, not of the older one
    rows = table_rows(done.stdout)
    for corner in VERIFIED_CORNERS:
        assert abs(rows[corner, "gm_us"][2]) < 20, rows[corner, "gm_us"]


def copy_project(source, target):
    """The verified project without its tables."""
    for folder in ("templates", "sizing", "build/sizing", "build/cells", "build/benches"):
        shutil.copytree(source / folder, target / folder)
    return target


def cut_in_a_line(project):
    path = project / "sizing" / "ota.toml"
    text = path.read_text()
    path.write_text(text[:text.index("[fet.MT]") + 3])


def cut_after_a_line(project):
    path = project / "sizing" / "ota.toml"
    text = path.read_text()
    path.write_text(text[:text.index("[fet.MT]")])


def negative_width(project):
    edit_sizing(project, lambda sizing: sizing["fet"]["MIP"].update(w=-1.0))


@pytest.mark.parametrize("change, message", [
    (cut_in_a_line,    "ota.toml: Expected ']' at the end of a table declaration"),
    (cut_after_a_line, "ota.toml: no 'res' table"),
    (negative_width,   "ota.toml: fet MIP has w = -1.0, not a number of at least 0.42 um"),
], ids=["cut in a line", "cut after a line", "negative width"])
def test_bad_sizing_is_refused_as_netlist_refuses_it(verified, tmp_path, change, message):
    project = copy_project(verified[0], tmp_path / "project")
    change(project)
    rendered = run_rungm(project, "netlist")
    checked = run_rungm(project, "verify", "ota", "--corner", "tt")
    assert rendered.returncode == 1
    assert message in rendered.stderr
    assert checked.returncode == 1
    assert checked.stderr == rendered.stderr
    assert "PASS" not in checked.stdout


def test_sizing_edited_after_its_predictions_is_refused(verified, tmp_path):
    project = copy_project(verified[0], tmp_path / "project")
    edit_sizing(project, narrow_input_pair)
    done = run_rungm(project, "verify", "ota", "--corner", "tt")
    assert done.returncode == 1
    assert "predictions older than" in done.stderr and "run 'rungm size ota'" in done.stderr
    assert "PASS" not in done.stdout


# ------------------------------------------------------------------
# The swing ramp is slow enough to stand for a dc sweep
# ------------------------------------------------------------------
# A ramp ten times faster lags ten times more.  At tt a 1 s ramp read
# 0.3655 V against 0.3657 V for 10 s, and a 1 ms ramp 0.3283 V with a
# 0.29 mV offset, so a lag that mattered would show here.
def ramp_swing(folder, ramp_s):
    sizing = render.load_ota_sizing(ROOT / "sizing" / "ota.toml")
    context = dict(render.OTA_BENCH, ota=sizing, swing_ramp_s=ramp_s)
    cell = render.render("cells/ota.spice.j2", folder / "cells" / "ota.spice", ROOT, **context).read_text()
    bench = render.render("benches/swing.sp.j2", folder / "benches" / "swing.sp", ROOT, **context).read_text()
    spice.run(spice.schematic_deck(bench, cell, corners.header("tt")), folder / "run", ["gm_input_us"])
    return verify.swing(folder / "run" / "swing.dat")


def test_swing_ramp_reads_as_a_slower_one(tmp_path):
    ramp = render.OTA_BENCH["swing_ramp_s"]
    slow = ramp_swing(tmp_path / "slow", ramp)
    fast = ramp_swing(tmp_path / "fast", ramp / 10)
    for name in ("swing_positive_v", "swing_negative_v"):
        assert fast[name] == pytest.approx(slow[name], rel=2e-3)
    assert abs(fast["offset_v"] - slow["offset_v"]) < 2e-6

