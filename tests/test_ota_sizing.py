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


@pytest.fixture(scope="module")
def at_tt(table, resistance, sized):
    return ota.predict(table, resistance, sized[0], "tt")


def scaled(table, corner, device, vgs, vds, vsb=0.0):
    # devices of 1 um and narrower read the 1 um table
    width = 1.0 if device["w"] <= 1.0 else 10.0
    found = table.point(corner, device["type"], width, device["l"], vgs, vds, vsb)
    share = device["count"] * device["w"] / width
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


# 4 UT at 27 C is 103.46 mV, so the edge lies at gm/ID = 2 / 4 UT = 19.331 /V
@pytest.mark.parametrize("gm_id, expected", [
    (30.0,   0.10346),
    (19.35,  0.10346),
    (19.31,  2 / 19.31),
    (10.0,   0.2),
])
def test_saturation_voltage_is_the_larger_edge(gm_id, expected):
    device = {"id": 1e-6, "gm": gm_id * 1e-6}
    assert ota.saturation_voltage("tt", device) == pytest.approx(expected, abs=1e-6)


class SenseTable:
    """Current of one 10/0.5 nfet instance by corner alone, in A."""

    def __init__(self, amps):
        self.amps = amps

    def point(self, corner, device, w, l, vgs, vds, vsb):
        assert (device, w, l) == ("nfet", 10.0, 0.5)
        assert (vgs, vds, vsb) == pytest.approx((0.45, 1.7, 0.1))
        return {"id": self.amps[corner], "gm": 0.0, "gds": 0.0, "gmb": 0.0, "cgg": 0.0, "vth": 0.5}


# A quarter of a 1 uA unit is 0.25 uA.  Five instances of 0.06 uA give
# a margin of 1.2, and of 0.1 uA a margin of 2.0.  Four instances of
# 0.0626 uA hold it, and 0.0624 uA needs a fifth.
@pytest.mark.parametrize("amps, expected", [
    ({"tt": 0.1e-6,    "ss": 0.06e-6},   (5, "ss")),
    ({"tt": 0.06e-6,   "ss": 0.1e-6},    (5, "tt")),
    ({"tt": 0.1e-6,    "ss": 0.0626e-6}, (4, "ss")),
    ({"tt": 0.0624e-6, "ss": 0.1e-6},    (5, "tt")),
])
def test_sense_device_binds_at_the_least_margin(amps, expected):
    biases = {corner: {"unit": 1e-6} for corner in amps}
    assert ota.size_sense(SenseTable(amps), biases) == expected


@pytest.mark.parametrize("ratios, expected", [
    ({"tt": 1.3, "ss": 1.1}, "ss"),
    ({"tt": 1.1, "ss": 1.3}, "tt"),
])
def test_record_names_the_corner_of_least_gm_margin(ratios, expected, monkeypatch):
    biases = {corner: {"unit": 2e-6} for corner in ratios}
    gm = {"gm_us": {corner: 150.0 for corner in ratios}, "least_us": {corner: 95.0 for corner in ratios},
          "ratio": ratios, "gm_id": {corner: 22.0 for corner in ratios}}

    # the cascode bias adds the replicas
    def cascode_bias(table, resistance, sizing, bias):
        sizing["fet"].update(ota.replica_sizes(sizing["fet"], {"branch": 7e-6, "mpcn": 2e-6, "mir": 2e-6,
                                                              "mncp": 2e-6}))
        return {"rx": 5e4, "ry": 1e5, "rx_length": 7.6, "ry_length": 14.0}

    monkeypatch.setattr(ota, "size_reference", lambda table, resistance: (2e4, 3.2, biases))
    monkeypatch.setattr(ota, "size_pair", lambda table, biases: (7, 2, gm))
    monkeypatch.setattr(ota, "size_sense", lambda table, biases: (10, "ss"))
    monkeypatch.setattr(ota, "size_cascode_bias", cascode_bias)
    monkeypatch.setattr(ota, "size_sense_resistor", lambda table, resistance, sizing, biases: (17.6, {"tt": 17.0}))
    _, record = ota.size(None, {corner: {"offset": 0.0, "slope": 1.0} for corner in ratios})
    assert record["gm_corner"] == expected
    assert record["sense_corner"] == "ss"


# ------------------------------------------------------------------
# Off paths
# ------------------------------------------------------------------
# With EN low, enb is high, MON holds nb low and MOP holds pb high.  The
# branch runs from VDD through MLN and the follower MIP onto MT.
SMALL_CELL = """\
.subckt ota VDD VSS INP INN OUTP OUTN VCM EN
* switches
XMINVP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15
XMINVN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
XMON nb enb VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
XMOP pb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15

* reference
XMB1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=4.0 L=1.0
XMB2_0 pb nb rb VSS sky130_fd_pr__nfet_01v8 W=4.0 L=1.0
XMB2_1 pb nb rb VSS sky130_fd_pr__nfet_01v8 W=4.0 L=1.0
XRB rb VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.2
XMP1 nb pb VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=1.0
XMP2 pb pb VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=1.0

* branch
XMLN un pb VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=1.0
XMIP un INP tail VSS sky130_fd_pr__nfet_01v8 W=10.0 L=0.5
XMT tail nb VSS VSS sky130_fd_pr__nfet_01v8 W=4.0 L=1.0
.ends ota
"""

SMALL_PATHS = {
    "MP1 into nb":      (("MP1",),),
    "MB2 from pb":      (("MB2",),),
    "inverter MINVN":   (("MINVN",),),
    "branch":           (("MLN",), ("MT",)),
}


def test_small_cell_paths_agree():
    assert ota.leaking_devices(SMALL_CELL) == {"MP1", "MB2", "MINVN", "MLN", "MT"}
    assert ota.off_path_problems(SMALL_CELL, SMALL_PATHS) == {}


@pytest.mark.parametrize("dropped", list(SMALL_PATHS))
def test_missing_off_path_is_found(dropped):
    paths = {name: stages for name, stages in SMALL_PATHS.items() if name != dropped}
    problems = ota.off_path_problems(SMALL_CELL, paths)
    assert set(problems) == {name for stage in SMALL_PATHS[dropped] for name in stage}
    assert all("in no off path" in message for message in problems.values())


def test_missing_stage_of_a_path_is_found():
    problems = ota.off_path_problems(SMALL_CELL, {**SMALL_PATHS, "branch": (("MT",),)})
    assert set(problems) == {"MLN"}


# MB1 and MP2 have both ends on one rail, MON is on, MQ is not in the cell
@pytest.mark.parametrize("extra", ["MB1", "MP2", "MON", "MQ"])
def test_extra_off_path_is_found(extra):
    problems = ota.off_path_problems(SMALL_CELL, {**SMALL_PATHS, "extra": ((extra,),)})
    assert set(problems) == {extra}
    assert "not held off" in problems[extra]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt ota", ".subckt amp"), "0 '.subckt ota' lines"),
    (lambda text: text.replace(" EN\n", "\n", 1), "no port EN"),
    (lambda text: text.replace(".ends ota\n", ""), "no '.ends ota'"),
    (lambda text: text.replace("W=4.0 L=1.0\nXMP2", "\n+ W=4.0 L=1.0\nXMP2"), "unparsed line"),
    (lambda text: text.replace("XMT tail", "XMT tail nb"), "unparsed line"),
    # enb high turns MX on across the rails
    (lambda text: text.replace(".ends", "XMX VDD enb VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15\n.ends"),
     "held at opposite rails"),
    # a gate on VCM holds nothing off
    (lambda text: text.replace(".ends", "XMX VDD VCM VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15\n.ends"),
     "holds no device that is held off"),
])
def test_garbled_cell_fails(change, message):
    text = change(SMALL_CELL)
    assert text != SMALL_CELL
    with pytest.raises(ota.OtaError, match=message):
        ota.off_path_problems(text, SMALL_PATHS)


@pytest.fixture(scope="module")
def off_problems(rendered_project):
    return ota.off_path_problems((rendered_project / "build" / "cells" / "ota.spice").read_text())


NAMED = {name for stages in ota.OFF_PATHS.values() for stage in stages for name in stage}


def cell_names():
    return [*ota.FET_ORDER, *sorted(NAMED - set(ota.FET_ORDER))]


@pytest.mark.parametrize("name", cell_names())
def test_off_paths_agree_with_the_cell(off_problems, name):
    assert name not in off_problems, f"{name} {off_problems[name]}"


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


def gm_margins(table, record, tail_units, count):
    """gm of one input device over 1.25 times its least gm at every corner, the least gm written out here."""
    found = {}
    for corner, unit_ua in record["unit_ua"].items():
        device = pair_by_hand(table, corner, unit_ua * 1e-6, tail_units, count)
        beta = 0.25e-12 / (1.25e-12 + device["cgg"])
        least = (2e-12 + 0.25e-12 * (1 - beta)) / (beta * 0.12e-6)
        found[corner] = device["gm"] / (1.25 * least)
    return found


def settles(table, record, tail_units, count):
    return all(margin >= 1 for margin in gm_margins(table, record, tail_units, count).values())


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


def least_corner(values):
    """Corner of the least value, which must lie 5% below every other so that a wrong pick shows."""
    corner = min(values, key=values.get)
    assert all(values[corner] < 0.95 * value for name, value in values.items() if name != corner), values
    return corner


def test_gm_binds_at_the_corner_of_least_margin(table, sized):
    sizing, record = sized
    margins = gm_margins(table, record, sizing["fet"]["MT"]["count"], sizing["fet"]["MIP"]["count"])
    assert record["gm_corner"] == least_corner(margins)


def test_sense_device_binds_at_the_corner_of_least_margin(table, sized):
    sizing, record = sized
    count = sizing["fet"]["MSA1"]["count"]
    margins = {corner: count * table.point(corner, "nfet", 10.0, 0.5, 0.45, 1.7, 0.1)["id"] / (0.25 * unit_ua * 1e-6)
               for corner, unit_ua in record["unit_ua"].items()}
    assert record["sense_corner"] == least_corner(margins)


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
def test_dc_gain_at_tt_by_hand(table, sized, at_tt):
    sizing, _ = sized
    fets = sizing["fet"]
    found = at_tt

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


def test_bandwidth_counts_one_sense_gate(table, sized, at_tt):
    sizing, _ = sized
    found = at_tt
    source = found["nodes_v"]["sa1"]
    gate = scaled(table, "tt", sizing["fet"]["MSA1"], 0.9 - source, 1.8 - source, source)["cgg"]
    assert found["ugbw_mhz"] == pytest.approx(found["gm_us"] / (2 * math.pi * (2e-12 + gate)) / 1e12, rel=1e-6)


# At tt the nfet cascode runs at gm/ID near 22 /V, so 4 UT (103.5 mV)
# sets its edge, and the pfet cascode near 15 /V, so 2 ID/gm does.
def test_swing_at_tt_by_hand(table, sized, at_tt):
    fets = sized[0]["fet"]
    nodes = at_tt["nodes_v"]
    sn, un, vcn, vcp = (nodes[name] for name in ("sn", "un", "vcn", "vcp"))
    nfet = scaled(table, "tt", fets["MCNN"], vcn - sn, 0.9 - sn, sn)
    pfet = scaled(table, "tt", fets["MCPN"], un - vcp, un - 0.9, 1.8 - un)
    four_ut = 4 * 8.617333e-5 * 300.15
    assert 2 * nfet["id"] / nfet["gm"] < four_ut - 0.005
    assert 2 * pfet["id"] / pfet["gm"] > four_ut + 0.005

    low = sn + four_ut
    high = un - 2 * pfet["id"] / pfet["gm"]
    assert at_tt["swing_low_v"] == pytest.approx(low, abs=1e-3)
    assert at_tt["swing_high_v"] == pytest.approx(high, abs=1e-3)
    assert at_tt["swing_v"] == pytest.approx(min(0.9 - low, high - 0.9), abs=1e-3)


# Every branch at its own node voltages, from VDD to VSS with EN high:
# MP1 and MP2 into MB1 and MB2, the loads into MT, MDC and MSA1 to MSB2
# into their tail units, MIR and MPCN into MTR, RY into MNCP, and the
# start-up MSU into MSN.
def test_active_current_at_tt_by_hand(table, sized, at_tt):
    fets = sized[0]["fet"]
    nodes = at_tt["nodes_v"]
    nb, rb = nodes["nb"], nodes["rb"]

    def amps(name, vgs, vds, vsb=0.0):
        return scaled(table, "tt", fets[name], vgs, vds, vsb)["id"]

    branches = [
        amps("MB1", nb, nb),
        amps("MB2", nb - rb, nodes["pb"] - rb, rb),
        amps("MT", nb, nodes["tail"]),
        2 * amps("MTA1", nb, nodes["sa1"]),
        2 * amps("MTA2", nb, nodes["sa2"]),
        amps("MTR", nb, nodes["tr"]),
        amps("MNCP", nb, nodes["vcp"]),
        amps("MSU", 1.8 - nodes["vcn"], 1.8),
    ]

    # The sum reads the tables at the predicted nodes, as the prediction
    # does, so 0.5% leaves room only for MB1, read here from the grid.
    assert 30e-6 < sum(branches) < 40e-6
    assert at_tt["i_active_ua"] == pytest.approx(sum(branches) * 1e6, rel=5e-3)
