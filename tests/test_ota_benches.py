# ------------------------------------------------------------------
# test_ota_benches.py    OTA supply, wake and openloop benches
# ------------------------------------------------------------------
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from rungm import corners, ota, render, spice, tables

ROOT    = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff" / "frontend.toml"
TABLES  = ROOT / "build" / "tables"
SIZING  = ROOT / "sizing" / "ota.toml"

SUPPLY_NAMES = ["i_active_ua", "out_cm_v", "i_off_na"]
WAKE_NAMES   = ["i_on_ua", "t_bias_us", "i_ratio"]

# wake timing in us: EN passes 0.9 V half-way up its 10 ns edge from 1 us
EDGE_US      = 1.0
EN_HALF_US   = 1.005
STOP_US      = 6.0
STEP_US      = 1e-3
BAND         = 0.1

# stand-in currents, unequal on purpose
ON_UA        = 33.0
OFF_NA       = 0.25

# stand-in outputs: OUTP at 2/3 of VCM and OUTN at 1/3, so 0.45 V of common mode
STAND_IN_CM  = (0.6 + 0.3) / 2


def spec_row(name):
    rows = [row for row in tomllib.loads(SIGNOFF.read_text())["spec"] if row["name"] == name]
    assert len(rows) == 1, f"{name}: {len(rows)} rows in {SIGNOFF}"
    return rows[0]


def meets(name, value):
    row = spec_row(name)
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def stand_in(shape=((0.0, 1.0),), on_ua=ON_UA, off_na=OFF_NA):
    """An ota that draws on_ua times a PWL shape of time (us) while EN is high, off_na while it is low."""
    points = " ".join(f"{time_us:g}u {value:g}" for time_us, value in shape)
    return f"""\
.subckt ota VDD VSS INP INN OUTP OUTN VCM EN
VSHAPE shape VSS pwl({points})
BSUPPLY VDD VSS I = v(EN, VSS) > 0.9 ? {on_ua * 1e-6:.6e} * v(shape, VSS) : {off_na * 1e-9:.6e}
RP1 VCM OUTP 1k
RP2 OUTP VSS 2k
RN1 VCM OUTN 2k
RN2 OUTN VSS 1k
RNB nb VSS 1meg
RPB pb VSS 1meg
.ends ota
"""


@pytest.fixture(scope="module")
def build(rendered_project):
    return rendered_project / "build"


@pytest.fixture(scope="module")
def header():
    return corners.header("tt")


def bench(build, name):
    return (build / "benches" / f"{name}.sp").read_text()


def run_bench(build, header, name, cell, folder, names):
    return spice.run(spice.schematic_deck(bench(build, name), cell, header), folder, names)


def real_cell(build):
    return (build / "cells" / "ota.spice").read_text()


# ------------------------------------------------------------------
# Supply bench on a stand-in
# ------------------------------------------------------------------
def test_supply_reads_the_stand_in_currents(build, header, tmp_path):
    figures = run_bench(build, header, "supply", stand_in(), tmp_path, SUPPLY_NAMES)
    assert figures["i_active_ua"] == pytest.approx(ON_UA, rel=1e-4)
    assert figures["i_off_na"] == pytest.approx(OFF_NA, rel=1e-4)
    assert figures["out_cm_v"] == pytest.approx(STAND_IN_CM, abs=1e-5)


# ------------------------------------------------------------------
# Wake bench on stand-ins
# ------------------------------------------------------------------
# Each shape starts at 1 for the operating point with EN high, and the
# stand-in draws nothing from it until EN passes 0.9 V at 1.005 us.  The
# hand time is where the shape enters the 10% band for good, less 1 us.
# The verdicts are those of ota_start and ota_start_time.
def entry(start_us, start, stop_us, stop, level):
    """Time in us where the line from (start_us, start) to (stop_us, stop) reaches level."""
    return start_us + (stop_us - start_us) * (level - start) / (stop - start)


WAKE_CASES = {
    # in the band as soon as EN passes 0.9 V
    "at_once":        ([(0, 1), (1.0, 1.02)],
                       1.02, EN_HALF_US - EDGE_US, (True, True)),
    # a clean ramp to 0.98
    "clean":          ([(0, 1), (1.0, 0), (1.1, 0), (1.5, 0.98)],
                       0.98, entry(1.1, 0, 1.5, 0.98, 1 - BAND) - EDGE_US, (True, True)),
    # enters at 1.238 us, overshoots to 1.3 and leaves +10% for good at 2.014 us
    "overshoot":      ([(0, 1), (1.0, 0), (1.1, 0), (1.3, 1.3), (2.3, 1.02)],
                       1.02, entry(1.3, 1.3, 2.3, 1.02, 1 + BAND) - EDGE_US, (True, False)),
    # settled from 1.28 us, then a dip to 0.8 at 3.1 us
    "late_dip":       ([(0, 1), (1.0, 0), (1.1, 0), (1.3, 1.0), (3.0, 1.0), (3.1, 0.8), (3.2, 0.97)],
                       0.97, entry(3.1, 0.8, 3.2, 0.97, 1 - BAND) - EDGE_US, (True, False)),
    # the reference never starts, so the current is outside at the end
    "never":          ([(0, 1), (1.0, 0)],
                       0.0, STOP_US - EDGE_US, (False, False)),
    # ota_start min: just inside and just outside at the end
    "inside_low":     ([(0, 1), (1.0, 0), (1.1, 0), (1.5, 0.905)],
                       0.905, entry(1.1, 0, 1.5, 0.905, 1 - BAND) - EDGE_US, (True, True)),
    "outside_low":    ([(0, 1), (1.0, 0), (1.1, 0), (1.5, 0.895)],
                       0.895, STOP_US - EDGE_US, (False, False)),
    # ota_start max: just inside and just outside at the end
    "inside_high":    ([(0, 1), (1.0, 0), (1.1, 0), (1.5, 1.095)],
                       1.095, entry(1.1, 0, 1.5, 1.095, 1 - BAND) - EDGE_US, (True, True)),
    "outside_high":   ([(0, 1), (1.0, 0), (1.1, 0), (1.5, 1.105)],
                       1.105, STOP_US - EDGE_US, (False, False)),
    # ota_start_time max: a 10 ns step from half current, 0.588 and 0.608 us after EN
    "time_inside":    ([(0, 1), (1.0, 0.5), (1.58, 0.5), (1.59, 1.0)],
                       1.0, entry(1.58, 0.5, 1.59, 1.0, 1 - BAND) - EDGE_US, (True, True)),
    "time_outside":   ([(0, 1), (1.0, 0.5), (1.60, 0.5), (1.61, 1.0)],
                       1.0, entry(1.60, 0.5, 1.61, 1.0, 1 - BAND) - EDGE_US, (True, False)),
}


def test_wake_hand_times():
    assert WAKE_CASES["clean"][2] == pytest.approx(0.467347, abs=1e-6)
    assert WAKE_CASES["overshoot"][2] == pytest.approx(1.014286, abs=1e-6)
    assert WAKE_CASES["late_dip"][2] == pytest.approx(2.158824, abs=1e-6)
    assert WAKE_CASES["time_inside"][2] == pytest.approx(0.588, abs=1e-9)
    assert WAKE_CASES["time_outside"][2] == pytest.approx(0.608, abs=1e-9)


@pytest.mark.parametrize("case", list(WAKE_CASES))
def test_wake_on_a_stand_in(build, header, tmp_path, case):
    shape, ratio, hand_us, verdicts = WAKE_CASES[case]
    figures = run_bench(build, header, "wake", stand_in(shape), tmp_path, WAKE_NAMES)
    assert figures["i_on_ua"] == pytest.approx(ON_UA, rel=1e-4)
    assert figures["i_ratio"] == pytest.approx(ratio, rel=1e-4, abs=1e-6)

    # the last point outside the band lies within one step before the hand time
    assert hand_us - STEP_US <= figures["t_bias_us"] <= hand_us + 1e-6

    assert (meets("ota_start", figures["i_ratio"]), meets("ota_start_time", figures["t_bias_us"])) == verdicts


# ------------------------------------------------------------------
# A missing or garbled figure
# ------------------------------------------------------------------
@pytest.mark.parametrize("replacement, message", [
    ("", "no value printed for i_off_na"),
    ('echo "i_off_na = off"', "unparsed value for i_off_na"),
])
def test_supply_figure_not_printed_fails(build, header, tmp_path, replacement, message):
    echo = 'echo "i_off_na = $&off"'
    text = bench(build, "supply")
    assert text.count(echo) == 1
    deck = spice.schematic_deck(text.replace(echo, replacement), stand_in(), header)
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(deck, tmp_path, SUPPLY_NAMES)


# ------------------------------------------------------------------
# The real OTA at tt
# ------------------------------------------------------------------
def test_openloop_post_agrees_with_the_deck(build, header, tmp_path):
    printed = run_bench(build, header, "openloop", real_cell(build), tmp_path, ["gain_lowest_db"])
    done = subprocess.run([sys.executable, "-m", "rungm.measure", "openloop", str(tmp_path / "openloop.dat")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    pairs = [line.split(" = ") for line in done.stdout.splitlines()]
    post = {name: float(value) for name, value in pairs}
    assert list(post) == ["gain_db", "ugbw_mhz", "pm_deg"]

    assert post["gain_db"] == pytest.approx(printed["gain_lowest_db"], abs=0.5)
    assert post["gain_db"] > 50

    # gm / (2 pi 2 pF), with the pair drawing no more than the 80 uA allowed
    # below and gm/Id at most 28 /V (weak inversion), stays under 90 MHz.
    # Under 1 MHz the pair would give less than 13 uS.
    assert math.isfinite(post["ugbw_mhz"])
    assert 1 < post["ugbw_mhz"] < 90

    # The 2 pF loads set one dominant pole, and the cascode nodes lie far
    # above the crossing, so the margin sits between 60 degrees and the
    # single pole's 90.
    assert math.isfinite(post["pm_deg"])
    assert 60 < post["pm_deg"] < 90.5


def test_wake_real_cell(build, header, tmp_path):
    figures = run_bench(build, header, "wake", real_cell(build), tmp_path, WAKE_NAMES)
    assert meets("ota_start", figures["i_ratio"]), f"i_ratio = {figures['i_ratio']}"
    assert meets("ota_start_time", figures["t_bias_us"]), f"t_bias_us = {figures['t_bias_us']}"


def test_wake_without_start_up_device(build, header, tmp_path):
    lines = real_cell(build).splitlines()
    kept = [line for line in lines if not line.startswith("XMSI ")]
    assert len(kept) == len(lines) - 1
    figures = run_bench(build, header, "wake", "\n".join(kept) + "\n", tmp_path, WAKE_NAMES)
    assert figures["i_ratio"] < spec_row("ota_start")["min"]
    assert figures["t_bias_us"] == pytest.approx(STOP_US - EDGE_US, abs=1e-6)


def test_supply_real_cell(build, header, tmp_path):
    figures = run_bench(build, header, "supply", real_cell(build), tmp_path, SUPPLY_NAMES)
    assert 20 < figures["i_active_ua"] < 80
    assert 0 < figures["i_off_na"] < 100


# ------------------------------------------------------------------
# Power-down current of the real OTA
# ------------------------------------------------------------------
# Paths from VDD to VSS with EN low, each by its off devices in series
# from VDD down and the matched halves side by side.  MBCN leaks into
# vcn from x, which RX ties to the follower's source.
HAND_OFF_PATHS = [
    [["MP1"]], [["MB2"]], [["MPCN"]], [["MTR"]], [["MBCN"]], [["MNCP"]],
    [["MLN", "MLP"], ["MCPN", "MCPP"], ["MCNN", "MCNP"], ["MT"]],
    [["MTA1"]], [["MTA2"]], [["MTB1"]], [["MTB2"]],
    [["MSE"]], [["MSI"]], [["MINVN"]],
]


@pytest.fixture(scope="module")
def table():
    return tables.Tables(TABLES, ["tt", "ff_hot"])


@pytest.fixture(scope="module")
def sizing():
    return render.load_ota_sizing(SIZING)


def off_current(build, corner, folder):
    return run_bench(build, corners.header(corner), "supply", real_cell(build), folder, SUPPLY_NAMES)["i_off_na"]


def hand_leakage(table, sizing, corner):
    """Every off device at VGS = 0 with the supply across it, a stack at its least leaky stage, in nA."""
    def leak(name):
        device = sizing["fet"][name]
        width = 1.0 if device["w"] <= 1.0 else 10.0
        found = table.point(corner, device["type"], width, device["l"], 0.0, 1.8, 0.0)
        return found["id"] * device["count"] * device["w"] / width

    return 1e9 * sum(min(sum(leak(name) for name in stage) for stage in path) for path in HAND_OFF_PATHS)


# The hand figure is 5.0 pA.  At ngspice's default gmin of 1e-12 S the
# bench reads 0.154 nA, so a factor of 2 shows a gmin left at its default.
def test_off_current_at_tt_by_hand(build, table, sizing, tmp_path):
    hand = hand_leakage(table, sizing, "tt")
    assert 0.003 < hand < 0.01
    assert hand / 2 < off_current(build, "tt", tmp_path) < hand * 2


# Leakage is measurable at ff_hot, where the prediction reads 0.183 nA
# against the bench's 0.186 nA.  At tt it reads 25% low.
def test_predicted_off_current_meets_the_bench_at_ff_hot(build, table, sizing, tmp_path):
    resistance = ota.resistor_lines(tmp_path / "resistor", ["ff_hot"])
    predicted = ota.predict(table, resistance, sizing, "ff_hot")["i_off_na"]
    simulated = off_current(build, "ff_hot", tmp_path / "supply")
    assert 0.05 < simulated < 1
    assert simulated / 1.25 < predicted < simulated * 1.25
