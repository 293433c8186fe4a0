# ------------------------------------------------------------------
# test_ota_sizing.py    OTA sizing and predictions from the tables
# ------------------------------------------------------------------
import itertools
import math
import stat
from pathlib import Path

import pytest
from scipy.optimize import brentq

from rungm import ota, render, tables

ROOT   = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"

# 10 um tables: a 4/1 unit reads 0.4 of the 10/1 table
UNIT_SHARE = 0.4


# A missing table raises here, so every test that needs one fails.
@pytest.fixture(scope="module")
def table():
    return tables.Tables(TABLES)


@pytest.fixture(scope="module")
def resistance(tmp_path_factory):
    return ota.resistor_lines(tmp_path_factory.mktemp("resistor"))


@pytest.fixture(scope="module")
def sized(table, resistance):
    return ota.size(table, resistance)


def scaled(table, corner, device, vgs, vds, vsb):
    found = table.point(corner, device["type"], 10.0, device["l"], vgs, vds, vsb)
    share = device["count"] * device["w"] / 10.0
    return {name: found[name] * share for name in ("id", "gm", "gds", "gmb", "cgg")}


# ------------------------------------------------------------------
# Stage constants
# ------------------------------------------------------------------
def test_gm_least_without_input_capacitance():
    # beta = 0.25 / 1.25 = 0.2, C_eff = 2 + 0.25 * 0.8 = 2.2 pF,
    # gm = 2.2 pF / (0.2 * 0.12 us) = 91.67 uS
    assert ota.gm_least(0.0) == pytest.approx(91.667e-6, rel=1e-4)


def test_gm_least_with_the_input_pair():
    # C_in = 45 fF: beta = 0.25 / 1.295 = 0.19305, C_eff = 2.20174 pF,
    # gm = 2.20174 pF / (0.19305 * 0.12 us) = 95.04 uS
    assert ota.gm_least(45e-15) == pytest.approx(95.04e-6, rel=1e-3)


# ------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------
@pytest.mark.parametrize("threshold", [1, 5, 9])
def test_least_count_is_the_first_that_passes(threshold):
    asked = []

    def passes(count):
        asked.append(count)
        return count >= threshold

    assert ota.least_count(passes, 9, "test") == threshold
    assert asked == list(range(1, threshold + 1))


def test_least_count_fails_past_its_limit():
    with pytest.raises(ota.OtaError, match="no count up to 9"):
        ota.least_count(lambda count: count >= 10, 9, "test")


@pytest.mark.parametrize("order", list(itertools.permutations([3.0, 1.0, 2.0])))
def test_binding_corner_is_the_least(order):
    values = dict(zip(("tt", "ss", "ff"), order))
    corner, value = ota.binding(values)
    assert value == 1.0
    assert corner == ("tt", "ss", "ff")[order.index(1.0)]


@pytest.mark.parametrize("order", list(itertools.permutations([3.0, 1.0, 2.0])))
def test_binding_corner_is_the_greatest(order):
    values = dict(zip(("tt", "ss", "ff"), order))
    corner, value = ota.binding(values, least=False)
    assert value == 3.0
    assert corner == ("tt", "ss", "ff")[order.index(3.0)]


def test_binding_needs_a_corner():
    with pytest.raises(ota.OtaError, match="no corner"):
        ota.binding({})


@pytest.mark.parametrize("value, expected", [(3.226, 3.2), (7.65, 7.7), (7.75, 7.8), (5.25, 5.3)])
def test_lengths_land_on_the_nearest_grid_point(value, expected):
    assert ota.on_grid(value, 0.1) == expected


@pytest.mark.parametrize("value, expected", [(17.6, 17.6), (17.61, 17.7), (17.69, 17.7)])
def test_least_lengths_round_up_onto_the_grid(value, expected):
    assert ota.on_grid(value, 0.1, math.ceil) == expected


class LeakTable:
    """Off current by device length alone, in A."""

    def __init__(self, amps):
        self.amps = amps

    def point(self, corner, device, w, l, vgs, vds, vsb):
        assert (vgs, vds, vsb) == (0.0, ota.VDD, 0.0)
        return {"id": self.amps[l], "gm": 0.0, "gds": 0.0, "gmb": 0.0, "cgg": 0.0, "vth": 0.5}


@pytest.mark.parametrize("order", list(itertools.permutations([3e-12, 1e-12, 2e-12])))
def test_stacked_off_devices_leak_as_the_least(order, monkeypatch):
    fets = {name: {"type": "nfet", "w": 10.0, "l": length, "count": 1}
            for name, length in (("A", 0.5), ("B", 1.0), ("C", 2.0))}
    monkeypatch.setattr(ota, "OFF_PATHS", {"stack": (("A",), ("B",), ("C",)), "single": (("B",),)})
    found = ota.leakage(LeakTable(dict(zip((0.5, 1.0, 2.0), order))), "tt", fets)
    assert found["stack"] == 1e-12
    assert found["single"] == order[1]


# ------------------------------------------------------------------
# Resistor
# ------------------------------------------------------------------
def test_resistor_line_holds_at_a_third_length(resistance, tmp_path, monkeypatch):
    monkeypatch.setattr(ota, "RESISTOR_LENGTHS", (5.0, 8.0))
    line = ota.resistor_line("ss", tmp_path)
    at_eight = line["offset"] + line["slope"] * 8.0
    assert ota.ohms(resistance, "ss", 8.0) == pytest.approx(at_eight, rel=1e-3)


def fake_spice(folder, output):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in output))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.mark.parametrize("output, message", [
    (["r_short = 1.2e4", "r_long = garbled"], "unparsed value for r_long"),
    (["r_short = 1.2e4"], "no value printed for r_long"),
    (["r_short = 1.2e4", "r_long = 1.1e4"], "do not rise with length"),
])
def test_garbled_resistor_run_fails(output, message, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_spice(tmp_path / "bin", output)))
    with pytest.raises(ota.OtaError, match=message):
        ota.resistor_line("tt", tmp_path / "run")


def test_resistor_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ota.OtaError, match="ngspice is not on PATH"):
        ota.resistor_line("tt", tmp_path / "run")


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------
def test_missing_tables_fail(tmp_path):
    with pytest.raises(tables.TableError, match="no table; run 'rungm tables' first"):
        ota.run(tmp_path, tmp_path / "build")
    assert not (tmp_path / "sizing" / "ota.toml").exists()


def test_garbled_table_fails(tmp_path):
    folder = tmp_path / "build" / "tables"
    folder.mkdir(parents=True)
    (folder / "fet_tt.csv").write_text("corner,temp,device\ntt,27,nfet\n")
    with pytest.raises(tables.TableError, match="not a rungm table"):
        ota.run(tmp_path, tmp_path / "build")


# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------
def test_committed_sizing_is_the_generated_one(sized, tmp_path):
    sizing, _ = sized
    text = ota.sizing_text(sizing)
    assert (ROOT / "sizing" / "ota.toml").read_text() == text
    path = tmp_path / "ota.toml"
    path.write_text(text)
    assert render.load_ota_sizing(path)["fet"] == sizing["fet"]


def test_sizing_starts_with_its_banner(sized):
    lines = ota.sizing_text(sized[0]).splitlines()
    assert lines[1] == "# ota.toml    device sizes of the telescopic OTA"
    assert "generated by rungm size ota from the device tables" in lines[3].lower()
    assert "do not edit by hand" in lines[3]


def test_unit_current_meets_the_reference_equation(table, resistance, sized):
    sizing, record = sized
    line = resistance["ss"]
    rb = line["offset"] + line["slope"] * sizing["res"]["RB"]["l"]
    amps = record["unit_ua"]["ss"] * 1e-6

    # MB1 is one 4/1 unit; MB2 is four, each with a quarter of the current
    first = table.diode_vgs("ss", "nfet", 10.0, 1.0, amps / UNIT_SHARE, 0.0)
    second = table.diode_vgs("ss", "nfet", 10.0, 1.0, amps / 4 / UNIT_SHARE, amps * rb)
    assert first - second == pytest.approx(amps * rb, abs=2e-6)


def test_unit_current_at_tt_is_near_its_design_value(sized):
    # RB's length on a 0.1 um grid moves RB by at most 1.6 % at 3 um
    assert sized[1]["unit_ua"]["tt"] == pytest.approx(2.25, rel=0.02)


def pair_by_hand(table, corner, unit_amps, tail_units, count):
    """gm, gm/ID and cgg of one input device, 10/0.5 instances at 0.135 V, the tail of 4/1 units."""
    nb = table.diode_vgs(corner, "nfet", 10.0, 1.0, unit_amps / UNIT_SHARE, 0.0)

    def tail_amps(node):
        return tail_units * UNIT_SHARE * table.point(corner, "nfet", 10.0, 1.0, nb, node, 0.0)["id"]

    def excess(node):
        return 2 * count * table.point(corner, "nfet", 10.0, 0.5, 0.9 - node, 0.135, node)["id"] - tail_amps(node)

    node = brentq(excess, 0.05, 0.9, xtol=1e-12)
    found = table.point(corner, "nfet", 10.0, 0.5, 0.9 - node, 0.135, node)
    return {"gm": count * found["gm"], "gm_id": found["gm"] / found["id"], "cgg": count * found["cgg"]}


def settles(table, record, tail_units, count):
    """Whether the pair has 1.25 times the least gm at every corner, the least gm written out here."""
    for corner, unit_ua in record["unit_ua"].items():
        device = pair_by_hand(table, corner, unit_ua * 1e-6, tail_units, count)
        beta = 0.25e-12 / (1.25e-12 + device["cgg"])
        least = (2e-12 + 0.25e-12 * (1 - beta)) / (beta * 0.12e-6)
        if device["gm"] < 1.25 * least:
            return False
    return True


def input_count_by_hand(table, record, tail_units):
    unit_amps = record["unit_ua"]["tt"] * 1e-6
    return next(count for count in range(1, 41)
                if pair_by_hand(table, "tt", unit_amps, tail_units, count)["gm_id"] >= 20)


def test_tail_is_the_least_that_settles(table, sized):
    sizing, record = sized
    tail_units = sizing["fet"]["MT"]["count"]
    count = sizing["fet"]["MIP"]["count"]
    assert count == input_count_by_hand(table, record, tail_units)
    assert settles(table, record, tail_units, count)
    assert not settles(table, record, tail_units - 1, input_count_by_hand(table, record, tail_units - 1))


def test_sense_device_is_the_least_that_holds_its_source(table, sized):
    sizing, record = sized
    count = sizing["fet"]["MSA1"]["count"]

    # gate at 0.55 V, source at 0.1 V: the device must carry a quarter unit
    def carried(corner, instances):
        return instances * table.point(corner, "nfet", 10.0, 0.5, 0.45, 1.7, 0.1)["id"]

    quarters = {corner: 0.25 * unit_ua * 1e-6 for corner, unit_ua in record["unit_ua"].items()}
    assert all(carried(corner, count) >= quarter for corner, quarter in quarters.items())
    assert any(carried(corner, count - 1) < quarter for corner, quarter in quarters.items())


def test_sense_resistor_covers_every_corner(sized):
    sizing, record = sized
    length = sizing["res"]["RSA"]["l"]
    needed = record["rs_length_needed"]
    assert all(value <= length for value in needed.values())
    assert max(needed.values()) > length - 0.1
    assert needed[record["rs_corner"]] == max(needed.values())


def test_replicas_follow_the_current_density(sized):
    sizing, _ = sized
    fets = sizing["fet"]
    assert fets["MCNN"] == fets["MIP"]
    assert fets["MCPN"]["count"] == fets["MLN"]["count"] == fets["MT"]["count"]

    # loads: N_T/2 units on N_T loads; MDC: two units on four
    assert fets["MDC"]["count"] == 4
    for name in ("MIR", "MBCN"):
        assert fets[name]["w"] * 2 % 1 == 0


# ------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------
def test_dc_gain_at_tt_by_hand(table, resistance, sized):
    sizing, _ = sized
    fets = sizing["fet"]
    found = ota.predict(table, resistance, sizing, "tt")

    # bias: the predicted node voltages, both outputs on 0.9 V
    nodes = found["nodes_v"]
    tail, sn, un, vcn, vcp, cmfb = (nodes[name] for name in ("tail", "sn", "un", "vcn", "vcp", "cmfb"))
    assert nodes["outputs"] == 0.9
    device = {
        "input":        scaled(table, "tt", fets["MIP"], 0.9 - tail, sn - tail, tail),
        "nfet_cascode": scaled(table, "tt", fets["MCNN"], vcn - sn, 0.9 - sn, sn),
        "pfet_cascode": scaled(table, "tt", fets["MCPN"], un - vcp, un - 0.9, 1.8 - un),
        "load":         scaled(table, "tt", fets["MLN"], 1.8 - cmfb, 1.8 - un, 0.0),
    }

    # one branch current through all four
    for name in ("nfet_cascode", "pfet_cascode", "load"):
        assert device[name]["id"] == pytest.approx(device["input"]["id"], rel=1e-4)

    r_input = 1 / device["input"]["gds"]
    r_load = 1 / device["load"]["gds"]
    low = ((1 + (device["nfet_cascode"]["gm"] + device["nfet_cascode"]["gmb"]) * r_input)
           / device["nfet_cascode"]["gds"] + r_input)
    high = ((1 + (device["pfet_cascode"]["gm"] + device["pfet_cascode"]["gmb"]) * r_load)
            / device["pfet_cascode"]["gds"] + r_load)
    gain = 20 * math.log10(device["input"]["gm"] * low * high / (low + high))
    assert found["dc_gain_db"] == pytest.approx(gain, abs=0.01)
    assert found["gm_us"] == pytest.approx(device["input"]["gm"] * 1e6, rel=1e-6)


def test_bandwidth_counts_one_sense_gate(table, resistance, sized):
    sizing, _ = sized
    found = ota.predict(table, resistance, sizing, "tt")
    source = found["nodes_v"]["sa1"]
    gate = scaled(table, "tt", sizing["fet"]["MSA1"], 0.9 - source, 1.8 - source, source)["cgg"]
    assert found["ugbw_mhz"] == pytest.approx(found["gm_us"] / (2 * math.pi * (2e-12 + gate)) / 1e12, rel=1e-6)
