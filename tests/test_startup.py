# ------------------------------------------------------------------
# test_startup.py    power-up figures, deadline and bench runs
# ------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from rungm import startup

ROOT = Path(__file__).resolve().parent.parent

# sign-off rows of the bench: sense and bound
BOUNDS = {
    "start_error_1p_pct": ("max", 5.0),
    "dark_e_offset_mv":   ("max", 10.0),
    "dark_g_room_mv":     ("min", 100.0),
    "dark_ie_ratio":      ("max", 0.7),
}

# kT/q from the SI constants
BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

EMITTER_DC = 3.5e-12
BASE_PF    = 0.8


def meets(name, value):
    sense, bound = BOUNDS[name]
    return value <= bound if sense == "max" else value >= bound


def write_record(path, columns, times, values):
    rows = [" ".join(f"{name:<16}" for name in columns)]
    for row in zip(times, *values):
        rows.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(rows) + "\n")


def write_base(folder, capacitance):
    # v(photo) under 1 A into a pure capacitance: -j / (2 pi f C)
    frequency = 1e6
    imaginary = -1 / (2 * math.pi * frequency * capacitance)
    (folder / startup.BASE_DATA).write_text(
        f" frequency        v(photo)         v(photo)\n {frequency:.8e}  {0.0:.8e} {imaginary:.8e}\n")


def write_light(folder, current, stop=0.17):
    times = np.linspace(1e-7, stop, 4001)
    write_record(folder / startup.LIGHT_DATA, startup.LIGHT_COLUMNS, times,
                 [current(times), np.full_like(times, 1.8)])


def write_dark(folder, current, emitter, reference, gate, stop=0.02):
    times = np.geomspace(1e-7, stop, 4001)
    full = np.full_like(times, 1.0)
    write_record(folder / startup.DARK_DATA, startup.DARK_COLUMNS, times,
                 [current(times), emitter * full, reference * full, gate * full, 1.8 * full])


def base_constant(capacitance_pf, celsius, photocurrent):
    """C_b UT / Iph, with UT worked out from the SI constants."""
    thermal = BOLTZMANN * (celsius + 273.15) / CHARGE
    return capacitance_pf * 1e-12 * thermal / photocurrent


def settling(time_constant):
    """Emitter current of a base that charges to the photocurrent with this time constant."""
    return lambda times: EMITTER_DC / (1 - np.exp(-times / time_constant))


def alive_dark(times):
    # the base charges on its own emitter current, which falls as 1/t
    return 1e-13 / times


# ------------------------------------------------------------------
# Deadline
# ------------------------------------------------------------------
@pytest.mark.parametrize("capacitance_pf, celsius, photocurrent, expected_ms", [
    (0.8, 27, 1e-12, 124.15),
    (0.8, 85, 1e-12, 148.14),
    (1.6, 27, 1e-11, 24.83),
])
def test_deadline_by_hand(capacitance_pf, celsius, photocurrent, expected_ms):
    # 6 x 0.8 pF x 25.865 mV / 1 pA = 124.15 ms at 27 C, UT = 30.863 mV at 85 C
    hand = 6 * base_constant(capacitance_pf, celsius, photocurrent)
    assert 1000 * hand == pytest.approx(expected_ms, abs=0.01)
    assert startup.deadline(capacitance_pf * 1e-12, celsius, photocurrent) == pytest.approx(hand, rel=1e-5)


# ------------------------------------------------------------------
# Figures on synthetic records
# ------------------------------------------------------------------
def test_clean_start_passes(tmp_path):
    # settled to 1 / (1 - e^-6) at six time constants: 0.248% above Ie_dc
    write_base(tmp_path, BASE_PF * 1e-12)
    write_light(tmp_path, settling(base_constant(BASE_PF, 27, 1e-12)))
    write_dark(tmp_path, alive_dark, 0.9256, 0.9250, 1.2)
    figures = startup.figures(tmp_path, 27.0, EMITTER_DC)

    assert figures["start_error_1p_pct"] == pytest.approx(0.248, abs=0.002)
    assert figures["start_deadline_1p_ms"] == pytest.approx(124.15, abs=0.01)
    assert figures["start_cb_pf"] == pytest.approx(0.8, rel=1e-6)
    assert figures["dark_e_offset_mv"] == pytest.approx(0.6, abs=1e-6)
    assert figures["dark_g_room_mv"] == pytest.approx(600.0, abs=1e-6)
    assert figures["dark_ie_ratio"] == pytest.approx(0.5, abs=1e-3)
    assert all(meets(name, figures[name]) for name in BOUNDS)


def test_start_just_past_five_percent_fails(tmp_path):
    # twice the time constant leaves 1 / (1 - e^-3) - 1 = 5.240%
    write_base(tmp_path, BASE_PF * 1e-12)
    write_light(tmp_path, settling(2 * base_constant(BASE_PF, 27, 1e-12)))
    write_dark(tmp_path, alive_dark, 0.9256, 0.9250, 1.2)
    figures = startup.figures(tmp_path, 27.0, EMITTER_DC)
    assert figures["start_error_1p_pct"] == pytest.approx(5.240, abs=0.003)
    assert not meets("start_error_1p_pct", figures["start_error_1p_pct"])


def test_start_from_below_counts_as_error(tmp_path):
    # rising to 6% short of Ie_dc at the deadline
    write_base(tmp_path, BASE_PF * 1e-12)
    write_light(tmp_path, lambda times: 0.94 * EMITTER_DC * np.ones_like(times))
    write_dark(tmp_path, alive_dark, 0.9256, 0.9250, 1.2)
    figures = startup.figures(tmp_path, 27.0, EMITTER_DC)
    assert figures["start_error_1p_pct"] == pytest.approx(6.0, abs=1e-6)


def test_zero_current_record_fails_every_bound(tmp_path):
    # no emitter current, g at VDD and e at 1.78 V against vref at 0.925 V
    write_base(tmp_path, BASE_PF * 1e-12)
    write_light(tmp_path, lambda times: np.zeros_like(times))
    write_dark(tmp_path, lambda times: np.zeros_like(times), 1.78, 0.925, 1.8)
    figures = startup.figures(tmp_path, 27.0, EMITTER_DC)

    assert figures["start_error_1p_pct"] == pytest.approx(100.0)
    assert figures["dark_e_offset_mv"] == pytest.approx(855.0, abs=1e-6)
    assert figures["dark_g_room_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["dark_ie_ratio"] == 1.0
    assert not any(meets(name, figures[name]) for name in BOUNDS)


def test_current_on_a_leakage_floor_fails_the_ratio(tmp_path):
    # 10 pA held flat from 1 ms, as a receptor that stopped tracking
    write_base(tmp_path, BASE_PF * 1e-12)
    write_light(tmp_path, settling(base_constant(BASE_PF, 27, 1e-12)))
    write_dark(tmp_path, lambda times: np.maximum(1e-14 / times, 1e-11), 0.9256, 0.9250, 1.2)
    figures = startup.figures(tmp_path, 27.0, EMITTER_DC)
    assert figures["dark_ie_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert not meets("dark_ie_ratio", figures["dark_ie_ratio"])


# Dark record with points at exactly 2.5 and 5 ms, so a kink there is
# read as drawn.
DARK_READS = (2.5e-3, 5e-3)


def write_dark_curves(folder, current, emitter, gate):
    times = np.union1d(np.geomspace(1e-7, 0.02, 4001), DARK_READS)
    full = np.ones_like(times)
    write_record(folder / startup.DARK_DATA, startup.DARK_COLUMNS, times,
                 [current(times), emitter(times), 0.925 * full, gate(times), 1.8 * full])
    return startup.read_record(folder / startup.DARK_DATA, startup.DARK_COLUMNS)


def flat(volts):
    return lambda times: np.full_like(times, volts)


def test_dark_reads_at_5_and_2p5_ms(tmp_path):
    # 40 pA held to 2.5 ms, then falling as t^-1.152 to 18 pA at 5 ms,
    # a ratio of 0.45; e is 3 mV x 1 ms / t above vref, 0.6 mV at 5 ms,
    # and g is 1.2 V - 0.1 V x 1 ms / t, 1.18 V at 5 ms.  At 2 and 1 ms
    # the ratio would read 1, the offset 1.5 mV and the room 650 mV.
    power = math.log2(1 / 0.45)
    record = write_dark_curves(tmp_path,
                               lambda times: 40e-12 * np.minimum(1.0, (2.5e-3 / times) ** power),
                               lambda times: 0.925 + 3e-3 * 1e-3 / times,
                               lambda times: 1.2 - 0.1 * 1e-3 / times)
    dark = startup.dark_figures(record, startup.DARK_TIME, startup.DARK_DATA)
    assert dark["dark_ie_ratio"] == pytest.approx(0.45, abs=1e-6)
    assert dark["dark_e_offset_mv"] == pytest.approx(0.6, abs=1e-3)
    assert dark["dark_g_room_mv"] == pytest.approx(620.0, abs=0.05)


# 40 pA at 2.5 ms to a late current of zero or below, and the same the
# other way round
@pytest.mark.parametrize("early, late", [(40e-12, 0.0), (40e-12, -1e-14), (0.0, 40e-12), (-1e-14, 40e-12)])
def test_current_at_zero_or_below_fails_the_ratio(tmp_path, early, late):
    def current(times):
        return np.interp(times, DARK_READS, (early, late))

    record = write_dark_curves(tmp_path, current, flat(0.9256), flat(1.2))
    dark = startup.dark_figures(record, startup.DARK_TIME, startup.DARK_DATA)
    assert dark["dark_ie_ratio"] == 1.0
    assert not meets("dark_ie_ratio", dark["dark_ie_ratio"])


@pytest.mark.parametrize("late, passes", [(27.6e-12, True), (28.4e-12, False)])
def test_ratio_either_side_of_the_row(tmp_path, late, passes):
    # 40 pA to 27.6 or 28.4 pA reads 0.69 or 0.71 against 0.7
    def current(times):
        return np.interp(times, DARK_READS, (40e-12, late))

    record = write_dark_curves(tmp_path, current, flat(0.9256), flat(1.2))
    dark = startup.dark_figures(record, startup.DARK_TIME, startup.DARK_DATA)
    assert dark["dark_ie_ratio"] == pytest.approx(late / 40e-12, abs=1e-9)
    assert meets("dark_ie_ratio", dark["dark_ie_ratio"]) == passes


@pytest.mark.parametrize("emitter_dc, message", [
    (0.0, "not positive"),
    (-1e-13, "not positive"),
    (2e-13, "below the photocurrent"),
])
def test_operating_point_without_emitter_current_is_an_error(tmp_path, emitter_dc, message):
    write_base(tmp_path, BASE_PF * 1e-12)
    write_light(tmp_path, settling(base_constant(BASE_PF, 27, 1e-12)))
    write_dark(tmp_path, alive_dark, 0.9256, 0.9250, 1.2)
    with pytest.raises(startup.StartupError, match=message):
        startup.figures(tmp_path, 27.0, emitter_dc)


def test_deadline_beyond_the_run_is_an_error(tmp_path):
    # the run stops at 100 ms, before the deadline of 124.15 ms
    write_base(tmp_path, BASE_PF * 1e-12)
    write_light(tmp_path, settling(base_constant(BASE_PF, 27, 1e-12)), stop=0.1)
    write_dark(tmp_path, alive_dark, 0.9256, 0.9250, 1.2)
    with pytest.raises(startup.StartupError, match="outside the run"):
        startup.figures(tmp_path, 27.0, EMITTER_DC)


def test_dark_time_beyond_the_run_is_an_error(tmp_path):
    write_base(tmp_path, BASE_PF * 1e-12)
    write_light(tmp_path, settling(base_constant(BASE_PF, 27, 1e-12)))
    write_dark(tmp_path, alive_dark, 0.9256, 0.9250, 1.2, stop=startup.DARK_TIME * 0.9)
    with pytest.raises(startup.StartupError, match="outside the run"):
        startup.figures(tmp_path, 27.0, EMITTER_DC)


@pytest.mark.parametrize("missing, message", [
    (startup.BASE_DATA, "AC data not found"),
    (startup.LIGHT_DATA, "data file not found"),
    (startup.DARK_DATA, "data file not found"),
])
def test_missing_data_is_an_error(tmp_path, missing, message):
    write_base(tmp_path, BASE_PF * 1e-12)
    write_light(tmp_path, settling(base_constant(BASE_PF, 27, 1e-12)))
    write_dark(tmp_path, alive_dark, 0.9256, 0.9250, 1.2)
    (tmp_path / missing).unlink()
    with pytest.raises(startup.StartupError, match=message):
        startup.figures(tmp_path, 27.0, EMITTER_DC)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [lines[0].replace("v(xdut.g)", "v(xdut.d1)")] + lines[1:], "expected the header"),
    (lambda lines: lines[:9] + [lines[9] + " 1.0"] + lines[10:], "expected 6 numbers"),
    (lambda lines: lines[:9] + [" ".join(lines[9].split()[:-1])] + lines[10:], "expected 6 numbers"),
    (lambda lines: lines[:9] + [lines[9].replace("e", "x", 1)] + lines[10:], "not a number"),
    (lambda lines: lines[:9] + [" ".join(lines[9].split()[:2] + ["nan"] + lines[9].split()[3:])] + lines[10:],
     "not finite"),
    (lambda lines: lines[:9] + [lines[10], lines[9]] + lines[11:], "do not rise"),
    (lambda lines: lines[:2], "fewer than two"),
    (lambda lines: [], "no data"),
])
def test_garbled_record_is_an_error(tmp_path, edit, message):
    write_dark(tmp_path, alive_dark, 0.9256, 0.9250, 1.2)
    path = tmp_path / startup.DARK_DATA
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(startup.StartupError, match=message):
        startup.read_record(path, startup.DARK_COLUMNS)


# ------------------------------------------------------------------
# Figures taken as printed
# ------------------------------------------------------------------
def test_as_printed_names_judged_figures():
    # Each name must be a figure that the bench prints and a row judges,
    # or sign-off never applies it.  The dark offset reads 0.30 to 0.70 mV
    # against its 10 mV bound, and the start error 0.008 % at ff_hot.
    config = tomllib.loads((ROOT / "signoff" / "frontend.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "startup")
    limits = tomllib.loads((ROOT / "signoff" / "frontend.limits.toml").read_text())
    judged = {row["figure"].removeprefix("startup.") for row in config.get("spec", []) + limits.get("spec", [])
              if row["figure"].startswith("startup.")}
    assert judged == set(BOUNDS)
    assert set(bench["as_printed"]) <= judged
    assert "dark_e_offset_mv" in bench["as_printed"]


# ------------------------------------------------------------------
# The bench on the schematic
# ------------------------------------------------------------------
@pytest.fixture(scope="module")
def rendered(rendered_project):
    return rendered_project / "build"


def printed_figures(text):
    pairs = [line.split(" = ") for line in text.splitlines()]
    return {name: float(value) for name, value in pairs}


def test_bench_passes_on_the_schematic(rendered, tmp_path, capsys):
    assert startup.main(["--deck", str(rendered / "benches" / "startup.sp"),
                         "--schematic", str(rendered / "cells" / "receptor.spice"),
                         "--corner", "tt", "--dir", str(tmp_path)]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert sorted(printed) == sorted(list(BOUNDS) + ["start_deadline_1p_ms", "start_cb_pf"])
    for name in BOUNDS:
        assert meets(name, printed[name]), f"{name} = {printed[name]}"

    # the MIM plates on PHOTO at about 2 fF/um2, and the deadline from the
    # printed capacitance at 27 C
    plates = tomllib.loads((rendered.parent / "sizing" / "receptor.toml").read_text())["cap"]["CB"]
    assert plates["type"] == "mim"
    mim_pf = 2e-3 * plates["w"] * plates["l"] * plates["count"]
    assert 0.9 < printed["start_cb_pf"] / mim_pf < 1.15
    hand = 6 * base_constant(printed["start_cb_pf"], 27, 1e-12)
    assert printed["start_deadline_1p_ms"] == pytest.approx(1000 * hand, rel=1e-3)

    # Gear keeps the emitter current smooth, where trapezoidal integration
    # rings by tens of percent from point to point.
    light = startup.read_record(tmp_path / startup.LIGHT_DATA, startup.LIGHT_COLUMNS)
    late = light["time"] > light["time"][-1] / 2
    current = light[startup.EMITTER][late]
    assert np.max(np.abs(np.diff(current)) / current[1:]) < 0.02

    # both records begin on the 10 us ramp of VDD from 0 V
    for name, columns in ((startup.LIGHT_DATA, startup.LIGHT_COLUMNS), (startup.DARK_DATA, startup.DARK_COLUMNS)):
        record = startup.read_record(tmp_path / name, columns)
        first = record["time"][0]
        assert first < 1e-6
        assert record[startup.SUPPLY][0] == pytest.approx(1.8 * first / 10e-6, rel=1e-3)


def test_bench_fails_on_a_receptor_held_at_zero_current(rendered, tmp_path, capsys):
    # a 1 ohm resistor holds g at VDD, so MPE and MPA stay off
    cell = (rendered / "cells" / "receptor.spice").read_text()
    held = cell.replace(".ends receptor", "RHOLD g VDD 1\n.ends receptor")
    assert held != cell
    netlist = tmp_path / "held.spice"
    netlist.write_text(held)

    assert startup.main(["--deck", str(rendered / "benches" / "startup.sp"), "--schematic", str(netlist),
                         "--corner", "tt", "--dir", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "below the photocurrent" in captured.err
    assert captured.out == ""

    # the dark record of the same run misses every dark bound
    record = startup.read_record(tmp_path / "run" / startup.DARK_DATA, startup.DARK_COLUMNS)
    dark = startup.dark_figures(record, startup.DARK_TIME, startup.DARK_DATA)
    assert dark["dark_e_offset_mv"] > 500
    for name, value in dark.items():
        assert not meets(name, value), f"{name} = {value}"


# ------------------------------------------------------------------
# The command under signoff
# ------------------------------------------------------------------
def test_command_needs_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert startup.main([]) == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR, SIGNOFF_TEMP not set" in captured.err
    assert captured.out == ""
