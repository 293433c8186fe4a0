# ------------------------------------------------------------------
# test_loopmodel.py    hand model of the receptor loop
# ------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rungm import loop, loopmodel, render, spice

ROOT = Path(__file__).resolve().parent.parent


def simple_loop(**changes):
    element = {
        "beta":          10.0,
        "r_e":           1e6,
        "c_base":        1e-12,
        "c_emitter":     0.0,
        "g_emitter":     1e-12,
        "gm_mirror":     1e-6,
        "c_feedthrough": 0.0,
        "gm_pair":       1e-7,
        "gm_load":       1.0,
        "c_node":        1e-30,
        "g_gate":        1e-12,
        "c_gate":        1e-12,
    }
    element.update(changes)
    return element


def test_crossing_and_margin_by_hand():
    # Above the base zero the emitter is r_e, so T = gm_mirror r_e gm_pair / (s C_gate):
    # 1e-6 * 1e6 * 1e-7 / 1e-12 = 1e5 rad/s, or 15.9 kHz.  The base zero lies at
    # 1 / (r_e (beta + 1) C_base) = 9.09e4 rad/s, so the margin is
    # atan(1e5 / 9.09e4) = 47.7 degrees, and the crossing moves up by
    # sqrt(1 + (9.09e4 / w)^2) to about 21.1 kHz (solved with the zero kept).
    element = simple_loop()
    figure = loop.margin(loopmodel.FREQUENCY, loopmodel.loop_gain(loopmodel.FREQUENCY, element))
    zero = 1 / (1e6 * 11 * 1e-12)
    # |T| = (1e5 / w) sqrt(1 + (zero / w)^2) = 1
    w = math.sqrt((1e10 + math.sqrt(1e20 + 4 * 1e10 * zero ** 2)) / 2)
    assert figure["ugf_hz"] == pytest.approx(w / (2 * math.pi), rel=0.01)
    assert figure["pm_deg"] == pytest.approx(math.degrees(math.atan(w / zero)), abs=0.3)


def test_base_capacitance_raises_the_margin():
    low = loop.margin(loopmodel.FREQUENCY, loopmodel.loop_gain(loopmodel.FREQUENCY, simple_loop(c_base=1e-13)))
    high = loop.margin(loopmodel.FREQUENCY, loopmodel.loop_gain(loopmodel.FREQUENCY, simple_loop(c_base=1e-11)))
    assert high["pm_deg"] > low["pm_deg"] + 20


def test_feedthrough_is_a_right_half_plane_zero():
    # a zero at gm / C = 1e-6 / 1e-11 = 1e5 rad/s, at the crossing, costs
    # about atan(1) of phase where a left-half-plane zero would add it
    plain = loop.margin(loopmodel.FREQUENCY, loopmodel.loop_gain(loopmodel.FREQUENCY, simple_loop()))
    fed = loop.margin(loopmodel.FREQUENCY, loopmodel.loop_gain(loopmodel.FREQUENCY, simple_loop(c_feedthrough=1e-11)))
    assert fed["pm_deg"] < plain["pm_deg"] - 30


def test_elements_from_an_operating_point():
    sizing = {"pnp": {"Q1": "sky130_fd_pr__pnp_05v5_W0p68L0p68"},
              "fet": {name: {"type": "pfet" if name.startswith("M" + "P") or name.startswith("ML") else "nfet"}
                      for name in ("MPE", "MPA", "MD1", "MD2", "ML1", "ML2")},
              "cap": {"CB": {"type": "mim", "count": 2}, "CG": {"type": "nfet", "count": 1}}}
    point = {name: 0.0 for name in loopmodel.quantities(sizing)}
    point.update({"q1_ic": -9e-9, "q1_ib": -1e-9, "q1_gm": 3.0e-7, "q1_gpi": 0.5e-7,
                  "q1_cmu": 5e-15, "q1_cpi": 4e-15, "cb0_c": 2e-12, "cb1_c": 1e-12, "cg0_cgg": 3e-13,
                  "mpe_gm": 2e-7, "mpe_cgg": 1e-14, "mpa_cgg": 1e-14, "md1_cgg": 3e-15})
    element = loopmodel.elements(point, sizing)
    assert element["beta"] == pytest.approx(9.0)
    assert element["r_e"] == pytest.approx(1 / 3.5e-7)
    assert element["c_base"] == pytest.approx(3.005e-12)
    assert element["c_gate"] == pytest.approx(3.2e-13)
    assert element["c_emitter"] == pytest.approx(7e-15)


@pytest.fixture(scope="module")
def schematic(rendered_project):
    sizing = render.load_sizing(rendered_project / "sizing" / "receptor.toml")
    return sizing, (rendered_project / "build" / "cells" / "receptor.spice").read_text()


def test_missing_vector_fails(schematic, tmp_path):
    sizing, cell = schematic
    broken = cell.replace("XMD1 ", "XMDX ")
    with pytest.raises(spice.SpiceError, match="md1"):
        loopmodel.operating_point(broken, sizing, "tt", 1e-9, tmp_path / "op", sizing["ibias_na"])


def test_model_runs_on_the_schematic(schematic, tmp_path):
    sizing, cell = schematic
    element, figure, zero = loopmodel.predict(cell, sizing, "tt", 1e-8, tmp_path / "op", sizing["ibias_na"])
    assert 5 < element["beta"] < 30
    assert np.isfinite(figure["pm_deg"])
    assert zero > 0


# ------------------------------------------------------------------
# Photocurrent
# ------------------------------------------------------------------
REFUSED = [
    (-1e-9,     "photocurrent -1e-09 A is negative"),
    (-1e-18,    "photocurrent -1e-18 A is negative"),
    (0.0,       "photocurrent 0 A leaves the loop without a crossing or a base zero"),
    (math.nan,  "photocurrent nan A is not a finite number"),
    (math.inf,  "photocurrent inf A is not a finite number"),
    (-math.inf, "photocurrent -inf A is not a finite number"),
]


@pytest.mark.parametrize("current, message", REFUSED)
def test_model_refuses_a_photocurrent(schematic, tmp_path, current, message):
    sizing, cell = schematic
    with pytest.raises(loopmodel.ModelError, match=message):
        loopmodel.predict(cell, sizing, "tt", current, tmp_path / "op", sizing["ibias_na"])
    assert not (tmp_path / "op").exists()


def test_smallest_photocurrent_is_taken():
    loopmodel.check_current(1e-18)


def command_arguments(project, folder):
    return ["--cell", str(project / "build" / "cells" / "receptor.spice"),
            "--sizing", str(project / "sizing" / "receptor.toml"), "--dir", str(folder)]


# A good photocurrent ahead of the bad one is not run either.
@pytest.mark.parametrize("current, message", REFUSED)
def test_command_refuses_a_photocurrent(rendered_project, tmp_path, capsys, current, message):
    argv = command_arguments(rendered_project, tmp_path / "runs") + ["--", "1e-9", f"{current:g}"]
    assert loopmodel.main(argv) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith(f"loopmodel: {message}")
    assert len(printed.err.splitlines()) == 1
    assert not (tmp_path / "runs").exists()


def test_command_line_refuses_a_negative_photocurrent(rendered_project, tmp_path):
    done = subprocess.run([sys.executable, "-m", "rungm.loopmodel",
                           *command_arguments(rendered_project, tmp_path / "runs"), "--", "-1e-9"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr == ("loopmodel: photocurrent -1e-09 A is negative, "
                           "and the photodiode only draws current from PHOTO\n")
