# ------------------------------------------------------------------
# ota.py    OTA sizing from the device tables, and its predictions
# ------------------------------------------------------------------
import json
import math
import re
from pathlib import Path

from scipy.optimize import brentq

from rungm import corners, render, spice, tables

# ------------------------------------------------------------------
# Design targets
# ------------------------------------------------------------------
VDD = 1.8
VCM = 0.9

# gain-4 switched-capacitor stage, per side
SAMPLE_CAP   = 1e-12
FEEDBACK_CAP = SAMPLE_CAP / 4
LOAD_CAP     = 2e-12
SETTLE_TAU   = 0.12e-6
GM_MARGIN    = 1.25

# reference and input pair
DESIGN_CORNER = "tt"
UNIT_CURRENT  = 2.25e-6
MIRROR_RATIO  = 4
GM_ID_LEAST   = 20.0

# CMFB sense pairs at the low end of the output swing
SWING_SIDE         = 0.35
SENSE_LEFT         = 0.25
SENSE_SOURCE_LEAST = 0.1

# cascode headroom at the design corner
INPUT_VDS = 0.135
LOAD_VSD  = 0.23

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------
NFET_UNIT    = {"type": "nfet", "w": 4.0,  "l": 1.0}
INPUT_UNIT   = {"type": "nfet", "w": 10.0, "l": 0.5}
LOAD_UNIT    = {"type": "pfet", "w": 2.0,  "l": 1.0}
CASCODE_UNIT = {"type": "pfet", "w": 2.0,  "l": 0.5}
MIRROR_UNIT  = {"type": "pfet", "w": 4.0,  "l": 1.0}

# nfet units of current: into the CMFB diode, and sunk under the follower
DIODE_CURRENT = 2
REPLICA_TAIL  = 2

# start-up, inverter and power-down switches
FIXED = {
    "MSE":   {"type": "pfet", "w": 0.42, "l": 1.0,  "count": 1},
    "MSU":   {"type": "pfet", "w": 0.42, "l": 1.0,  "count": 1},
    "MSN":   {"type": "nfet", "w": 1.0,  "l": 1.0,  "count": 1},
    "MSI":   {"type": "nfet", "w": 1.0,  "l": 1.0,  "count": 1},
    "MSO":   {"type": "nfet", "w": 1.0,  "l": 0.15, "count": 1},
    "MINVP": {"type": "pfet", "w": 2.0,  "l": 0.15, "count": 1},
    "MINVN": {"type": "nfet", "w": 1.0,  "l": 0.15, "count": 1},
    "MON":   {"type": "nfet", "w": 1.0,  "l": 0.15, "count": 1},
    "MOCN":  {"type": "nfet", "w": 1.0,  "l": 0.15, "count": 1},
    "MOP":   {"type": "pfet", "w": 1.0,  "l": 0.15, "count": 1},
    "MOCP":  {"type": "pfet", "w": 1.0,  "l": 0.15, "count": 1},
    "MOCM":  {"type": "pfet", "w": 1.0,  "l": 0.15, "count": 1},
}

# second halves, sized as the first
MATCHED = {"MIN": "MIP", "MCNP": "MCNN", "MCPP": "MCPN", "MLP": "MLN", "MSA2": "MSA1", "MSB1": "MSA1",
           "MSB2": "MSA1", "MTA2": "MTA1", "MTB1": "MTA1", "MTB2": "MTA1", "MP2": "MP1"}

FET_ORDER = ("MIP", "MIN", "MT", "MCNN", "MCNP", "MCPN", "MCPP", "MLN", "MLP", "MSA1", "MSA2", "MSB1",
             "MSB2", "MTA1", "MTA2", "MTB1", "MTB2", "MDC", "MDCC", "MB1", "MB2", "MP1", "MP2", "MPCN",
             "MBCN", "MIR", "MTR", "MNCP", "MBCP", *FIXED)
RES_ORDER = ("RB", "RSA", "RSB", "RX", "RY")

# The tables hold W = 1 and 10 um; devices of 1 um and less read the
# 1 um table, all others the 10 um table.
TABLE_WIDTH  = 10.0
NARROW_WIDTH = 1.0
SCALED       = ("id", "gm", "gds", "gmb", "cgg")

# grids of the sizes written, in um
REPLICA_GRID  = 0.5
RESISTOR_GRID = 0.1

# search limits, by count
MOST_UNITS  = 40
MOST_PASSES = 100
SETTLED     = 1e-9
VDS_LEAST   = tables.GRID_VDS[0]
VSB_MOST    = tables.GRID_VSB[1]

# ------------------------------------------------------------------
# Resistor
# ------------------------------------------------------------------
RESISTOR         = "xhigh_po_0p35"
RESISTOR_LENGTHS = (2.0, 20.0)
RESISTOR_VOLTS   = 0.05


class OtaError(Exception):
    pass


def resistor_deck(corner):
    short, long = RESISTOR_LENGTHS
    lines = [
        f"* {RESISTOR} at {corner}",
        corners.header(corner).rstrip(),
        f"vshort a 0 {RESISTOR_VOLTS:g}",
        f"vlong b 0 {RESISTOR_VOLTS:g}",
        f"xshort a 0 0 sky130_fd_pr__res_{RESISTOR} L={short:g}",
        f"xlong b 0 0 sky130_fd_pr__res_{RESISTOR} L={long:g}",
        ".control",
        "op",
        f"let r_short = {RESISTOR_VOLTS:g} / -i(vshort)",
        f"let r_long = {RESISTOR_VOLTS:g} / -i(vlong)",
        "print r_short r_long",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def resistor_line(corner, folder):
    """Offset in ohm and slope in ohm/um of the resistor at one corner, R = offset + slope L."""
    try:
        values = spice.run(resistor_deck(corner), folder, ["r_short", "r_long"])
    except (spice.SpiceError, corners.CornerError) as error:
        raise OtaError(f"{RESISTOR} run at {corner}: {error}") from None
    short, long = RESISTOR_LENGTHS
    low, high = values["r_short"], values["r_long"]
    if not 0 < low < high:
        raise OtaError(f"{RESISTOR} run at {corner}: {low:g} ohm at L={short:g} um and {high:g} ohm at "
                       f"L={long:g} um do not rise with length")
    slope = (high - low) / (long - short)
    return {"offset": low - slope * short, "slope": slope}


def resistor_lines(folder, corner_names=None):
    return {corner: resistor_line(corner, Path(folder) / corner) for corner in corner_names or corners.CORNERS}


def ohms(resistance, corner, length):
    line = resistance[corner]
    return line["offset"] + line["slope"] * length


def length_for(resistance, corner, value):
    line = resistance[corner]
    return (value - line["offset"]) / line["slope"]


def nearest(value):
    """Halves round up, where round() takes them to the even neighbour."""
    return math.floor(value + 0.5)


def on_grid(value, grid, rounding=nearest):
    # the quotient is rounded first, so that 17.6 / 0.1 is not ceiled to 177
    return round(rounding(round(value / grid, 9)) * grid, 6)


# ------------------------------------------------------------------
# Table lookups
# ------------------------------------------------------------------
def units(device, count):
    return {**device, "count": count}


def table_width(device):
    return NARROW_WIDTH if device["w"] <= NARROW_WIDTH else TABLE_WIDTH


def share(device):
    return device["count"] * device["w"] / table_width(device)


def figures(table, corner, device, vgs, vds, vsb=0.0):
    """Figures of all instances of a device, as magnitudes."""
    found = table.point(corner, device["type"], table_width(device), device["l"], vgs, vds, vsb)
    scale = share(device)
    return {name: value * scale if name in SCALED else value for name, value in found.items()}


def current(table, corner, device, vgs, vds, vsb=0.0):
    return figures(table, corner, device, vgs, vds, vsb)["id"]


def diode_vgs(table, corner, device, amps, vsb=0.0):
    return float(table.diode_vgs(corner, device["type"], table_width(device), device["l"], amps / share(device), vsb))


def thermal(corner):
    return tables.BOLTZMANN_Q * (corners.temperature(corner) + tables.KELVIN)


def root(function, low, high, what):
    try:
        if function(low) * function(high) > 0:
            raise OtaError(f"{what}: no solution between {low:.4g} and {high:.4g}")
        return float(brentq(function, low, high, xtol=1e-12))
    except tables.TableError as error:
        raise OtaError(f"{what}: {error}") from None


def settle(step, start, what):
    """Fixed point of step, a function of one voltage."""
    value = start
    for _ in range(MOST_PASSES):
        following = step(value)
        if abs(following - value) < SETTLED:
            return following
        value = following
    raise OtaError(f"{what}: no fixed point after {MOST_PASSES} passes")


def nfet_source(table, corner, device, gate, drain, amps, what):
    """Source of an nfet, body on VSS, that carries amps."""
    high = min(gate, drain - VDS_LEAST, VSB_MOST)
    return root(lambda source: current(table, corner, device, gate - source, drain - source, source) - amps,
                0.0, high, what)


def pfet_source(table, corner, device, gate, drain, amps, what):
    """Source of a pfet, body on VDD, that carries amps."""
    low = max(gate, drain + VDS_LEAST, VDD - VSB_MOST)
    return root(lambda source: current(table, corner, device, source - gate, source - drain, VDD - source) - amps,
                low, VDD, what)


# ------------------------------------------------------------------
# Stage and picks
# ------------------------------------------------------------------
def gm_least(input_cap):
    """Least gm of one input device for the stage to settle with SETTLE_TAU."""
    beta = FEEDBACK_CAP / (SAMPLE_CAP + FEEDBACK_CAP + input_cap)
    effective = LOAD_CAP + FEEDBACK_CAP * (1 - beta)
    return effective / (beta * SETTLE_TAU)


def least_count(passes, most, what):
    """Least count from 1 to most for which passes(count) holds."""
    for count in range(1, most + 1):
        if passes(count):
            return count
    raise OtaError(f"{what}: no count up to {most} meets it")


def binding(values, least=True):
    """Corner of the least value, or of the greatest, and that value."""
    if not values:
        raise OtaError("no corner to pick from")
    pick = min if least else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


# ------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------
def reference_excess(table, corner, amps, rb):
    """VGS of MB1 less VGS of MB2 (source on RB) less the drop on RB."""
    first = diode_vgs(table, corner, units(NFET_UNIT, 1), amps)
    second = diode_vgs(table, corner, units(NFET_UNIT, MIRROR_RATIO), amps, amps * rb)
    return first - second - amps * rb


def unit_current(table, corner, rb):
    """Current of each reference branch with RB of rb ohm; the zero-current state is left out."""
    return root(lambda amps: reference_excess(table, corner, amps, rb), 1e-8, min(1e-4, VSB_MOST / rb),
                f"reference at {corner} with RB of {rb:.4g} ohm")


def reference(table, corner, rb):
    amps = unit_current(table, corner, rb)
    nb = diode_vgs(table, corner, units(NFET_UNIT, 1), amps)
    pb = VDD - diode_vgs(table, corner, units(MIRROR_UNIT, 1), amps)
    return {"unit": amps, "nb": nb, "pb": pb, "rb": amps * rb}


def input_pair(table, corner, bias, tail, device, vds):
    """Tail node at which the pair carries what the tail sinks, each input at VDS of vds."""
    def excess(node):
        pair = 2 * current(table, corner, device, VCM - node, vds, node)
        return pair - current(table, corner, tail, bias["nb"], node)

    node = root(excess, VDS_LEAST, min(VCM, VSB_MOST), f"input pair at {corner}")
    return {"tail": node, "branch": current(table, corner, tail, bias["nb"], node) / 2,
            "input": figures(table, corner, device, VCM - node, vds, node)}


def nfet_cascode_bias(table, corner, bias, fets, rx):
    """vcn from MPCN through MBCN and RX onto the follower's source."""
    state = {}

    def step(vcn):
        mpcn = current(table, corner, fets["MPCN"], VDD - bias["pb"], VDD - vcn)

        def excess(tr):
            follower = current(table, corner, fets["MIR"], VCM - tr, VDD - tr, tr)
            return follower + mpcn - current(table, corner, fets["MTR"], bias["nb"], tr)

        tr = root(excess, VDS_LEAST, min(VCM, VSB_MOST), f"follower MIR at {corner}")
        x = tr + mpcn * rx
        if x > VSB_MOST:
            raise OtaError(f"nfet cascode bias at {corner}: x at {x:.3f} V lies above the swept VSB")
        mtr = current(table, corner, fets["MTR"], bias["nb"], tr)
        state.update(mpcn=mpcn, mir=mtr - mpcn, mtr=mtr, tr=tr, x=x)
        return x + diode_vgs(table, corner, fets["MBCN"], mpcn, x)

    vcn = settle(step, VCM, f"nfet cascode bias at {corner}")
    step(vcn)
    return {"vcn": vcn, **state}


def pfet_cascode_bias(table, corner, bias, fets, ry):
    """vcp from MNCP through MBCP and RY."""
    state = {}

    def step(vcp):
        mncp = current(table, corner, fets["MNCP"], bias["nb"], vcp)
        z = VDD - mncp * ry
        if VDD - z > VSB_MOST:
            raise OtaError(f"pfet cascode bias at {corner}: z at {z:.3f} V lies below the swept VSB")
        state.update(mncp=mncp, z=z)
        return z - diode_vgs(table, corner, fets["MBCP"], mncp, VDD - z)

    vcp = settle(step, VCM, f"pfet cascode bias at {corner}")
    step(vcp)
    return {"vcp": vcp, **state}


def input_branch(table, corner, bias, fets, vcn):
    """Tail, branch current and sn, the input's VDS settled against the nfet cascode."""
    state = {}

    def step(vds):
        pair = input_pair(table, corner, bias, fets["MT"], fets["MIP"], vds)
        state.update(pair)
        state["sn"] = nfet_source(table, corner, fets["MCNN"], vcn, VCM, pair["branch"], f"nfet cascode at {corner}")
        return state["sn"] - pair["tail"]

    step(settle(step, INPUT_VDS, f"input branch at {corner}"))
    return state


def sense_pair(table, corner, bias, fets, cmfb):
    """Sources and tail currents of a sense pair at balance, with no current through RS."""
    found = {}
    for device, tail, drain in (("MSA1", "MTA1", VDD), ("MSA2", "MTA2", cmfb)):
        def step(source):
            amps = current(table, corner, fets[tail], bias["nb"], source)
            return nfet_source(table, corner, fets[device], VCM, drain, amps, f"sense device {device} at {corner}")

        source = settle(step, VCM / 2, f"sense device {device} at {corner}")
        found[device] = {"source": source, "tail": current(table, corner, fets[tail], bias["nb"], source)}
    return found


# ------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------
def operating_point(table, corner, sizing, rb, rx, ry):
    """Node voltages, branch currents and device figures with both outputs on VCM."""
    fets = sizing["fet"]
    bias = reference(table, corner, rb)
    low_bias = nfet_cascode_bias(table, corner, bias, fets, rx)
    high_bias = pfet_cascode_bias(table, corner, bias, fets, ry)
    branch = input_branch(table, corner, bias, fets, low_bias["vcn"])
    amps = branch["branch"]

    tail, sn, vcn, vcp = branch["tail"], branch["sn"], low_bias["vcn"], high_bias["vcp"]
    un = pfet_source(table, corner, fets["MCPN"], vcp, VCM, amps, f"pfet cascode at {corner}")

    # the CMFB sets the load gates so that the loads carry the branch current
    load_vsg = root(lambda vsg: current(table, corner, fets["MLN"], vsg, VDD - un) - amps, 0.0, VDD,
                    f"load at {corner}")
    cmfb = VDD - load_vsg
    sense = sense_pair(table, corner, bias, fets, cmfb)
    sa1 = sense["MSA1"]["source"]

    devices = {
        "input":        figures(table, corner, fets["MIP"], VCM - tail, sn - tail, tail),
        "nfet_cascode": figures(table, corner, fets["MCNN"], vcn - sn, VCM - sn, sn),
        "pfet_cascode": figures(table, corner, fets["MCPN"], un - vcp, un - VCM, VDD - un),
        "load":         figures(table, corner, fets["MLN"], load_vsg, VDD - un),
        "sense":        figures(table, corner, fets["MSA1"], VCM - sa1, VDD - sa1, sa1),
    }
    nodes = {"tail": tail, "sn": sn, "un": un, "outputs": VCM, "vcn": vcn, "vcp": vcp, "cmfb": cmfb,
             "nb": bias["nb"], "pb": bias["pb"], "rb": bias["rb"], "tr": low_bias["tr"], "x": low_bias["x"],
             "z": high_bias["z"], "sa1": sa1, "sa2": sense["MSA2"]["source"]}
    currents = {"unit": bias["unit"], "branch": amps, "tail": 2 * amps, "mpcn": low_bias["mpcn"],
                "mir": low_bias["mir"], "mtr": low_bias["mtr"], "mncp": high_bias["mncp"],
                "sense_tails": 2 * (sense["MSA1"]["tail"] + sense["MSA2"]["tail"])}
    return {"nodes": nodes, "currents": currents, "devices": devices}


# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------
def size(table, resistance):
    """Sizing of the OTA from the tables and the resistor lines of every corner, and how it was reached."""
    corner_names = list(resistance)
    if DESIGN_CORNER not in corner_names:
        raise OtaError(f"the sizing needs the resistor at {DESIGN_CORNER}")
    for corner in corner_names:
        corners.check(corner)

    rb, rb_length, biases = size_reference(table, resistance)
    tail_count, input_count, gm = size_pair(table, biases)
    sense_count, sense_corner = size_sense(table, biases)

    # Each load instance carries half a unit (N_T/2 units on N_T), so
    # MDC needs two instances for every unit it takes from the sense pairs.
    load_density = (tail_count / 2) / tail_count
    diode_count = nearest(DIODE_CURRENT / load_density)

    fets = {
        "MIP":  units(INPUT_UNIT, input_count),
        "MT":   units(NFET_UNIT, tail_count),
        "MCNN": units(INPUT_UNIT, input_count),
        "MCPN": units(CASCODE_UNIT, tail_count),
        "MLN":  units(LOAD_UNIT, tail_count),
        "MSA1": units(INPUT_UNIT, sense_count),
        "MTA1": units(NFET_UNIT, 1),
        "MDC":  units(LOAD_UNIT, diode_count),
        "MDCC": units(CASCODE_UNIT, diode_count),
        "MB1":  units(NFET_UNIT, 1),
        "MB2":  units(NFET_UNIT, MIRROR_RATIO),
        "MP1":  units(MIRROR_UNIT, 1),
        "MPCN": units(MIRROR_UNIT, 1),
        "MTR":  units(NFET_UNIT, REPLICA_TAIL),
        "MNCP": units(NFET_UNIT, 1),
    }
    fets.update({name: dict(fets[first]) for name, first in MATCHED.items()})
    fets.update({name: dict(device) for name, device in FIXED.items()})
    sizing = {"fet": fets, "res": {"RB": {"type": RESISTOR, "l": rb_length}}}

    cascode = size_cascode_bias(table, resistance, sizing, biases[DESIGN_CORNER])
    sizing["res"].update({"RX": {"type": RESISTOR, "l": cascode["rx_length"]},
                          "RY": {"type": RESISTOR, "l": cascode["ry_length"]}})
    rs_length, rs_needed = size_sense_resistor(table, resistance, sizing, biases)
    sizing["res"].update({"RSA": {"type": RESISTOR, "l": rs_length}, "RSB": {"type": RESISTOR, "l": rs_length}})
    sizing = {"fet": {name: sizing["fet"][name] for name in FET_ORDER},
              "res": {name: sizing["res"][name] for name in RES_ORDER}}

    record = {
        "unit_ua":          {corner: bias["unit"] * 1e6 for corner, bias in biases.items()},
        "tail_units":       tail_count,
        "input_count":      input_count,
        "gm_corner":        binding(gm["ratio"])[0],
        "gm_us":            gm["gm_us"],
        "gm_least_us":      gm["least_us"],
        "sense_count":      sense_count,
        "sense_corner":     sense_corner,
        "diode_count":      diode_count,
        "rb_ohm":           rb,
        "rx_ohm":           cascode["rx"],
        "ry_ohm":           cascode["ry"],
        "rs_corner":        binding(rs_needed, least=False)[0],
        "rs_length_needed": rs_needed,
    }
    return sizing, record


def size_reference(table, resistance):
    """RB for UNIT_CURRENT at the design corner, and the reference it gives at every corner."""
    rb = root(lambda rb: reference_excess(table, DESIGN_CORNER, UNIT_CURRENT, rb), 1.0, VSB_MOST / 2 / UNIT_CURRENT,
              f"RB for {UNIT_CURRENT * 1e6:g} uA at {DESIGN_CORNER}")
    length = on_grid(length_for(resistance, DESIGN_CORNER, rb), RESISTOR_GRID)
    biases = {corner: reference(table, corner, ohms(resistance, corner, length)) for corner in resistance}
    return rb, length, biases


def pair_gm(table, biases, tail_count, input_count):
    """gm of one input, its least gm and their ratio to GM_MARGIN at every corner."""
    found = {"gm_us": {}, "least_us": {}, "ratio": {}, "gm_id": {}}
    for corner, bias in biases.items():
        device = input_pair(table, corner, bias, units(NFET_UNIT, tail_count), units(INPUT_UNIT, input_count),
                            INPUT_VDS)["input"]
        least = gm_least(device["cgg"])
        found["gm_us"][corner] = device["gm"] * 1e6
        found["least_us"][corner] = least * 1e6
        found["ratio"][corner] = device["gm"] / (GM_MARGIN * least)
        found["gm_id"][corner] = device["gm"] / device["id"]
    return found


def size_pair(table, biases):
    """Least tail with GM_MARGIN over the least gm at every corner, the input pair the least with GM_ID_LEAST."""
    design = {DESIGN_CORNER: biases[DESIGN_CORNER]}

    def input_count(tail_count):
        return least_count(lambda count: pair_gm(table, design, tail_count, count)["gm_id"][DESIGN_CORNER]
                           >= GM_ID_LEAST, MOST_UNITS, f"input pair with gm/ID of {GM_ID_LEAST:g} on "
                           f"{tail_count} tail units")

    def enough(tail_count):
        return binding(pair_gm(table, biases, tail_count, input_count(tail_count))["ratio"])[1] >= 1

    tail_count = least_count(enough, MOST_UNITS, f"tail for {GM_MARGIN:g} times the least gm")
    count = input_count(tail_count)
    return tail_count, count, pair_gm(table, biases, tail_count, count)


def size_sense(table, biases):
    """Least sense device that holds its source SENSE_SOURCE_LEAST above VSS, gate SWING_SIDE low."""
    gate = VCM - SWING_SIDE

    def margins(count):
        return {corner: current(table, corner, units(INPUT_UNIT, count), gate - SENSE_SOURCE_LEAST,
                                VDD - SENSE_SOURCE_LEAST, SENSE_SOURCE_LEAST) / (SENSE_LEFT * bias["unit"])
                for corner, bias in biases.items()}

    count = least_count(lambda count: binding(margins(count))[1] >= 1, MOST_UNITS,
                        f"sense device with its source {SENSE_SOURCE_LEAST:g} V above VSS")
    return count, binding(margins(count))[0]


def size_cascode_bias(table, resistance, sizing, bias):
    """Replicas, RX and RY at the design corner, passed until the replicas hold."""
    fets = sizing["fet"]
    rb = ohms(resistance, DESIGN_CORNER, sizing["res"]["RB"]["l"])
    amps = bias["unit"]
    replicas = replica_sizes(fets, {"branch": fets["MT"]["count"] * amps / 2, "mpcn": amps, "mir": amps, "mncp": amps})
    for _ in range(MOST_PASSES):
        fets.update(replicas)
        rx = root(lambda rx: input_vds(table, fets, bias, rx) - INPUT_VDS, INPUT_VDS / amps / 2, 2 * INPUT_VDS / amps,
                  f"RX for {INPUT_VDS:g} V across the input pair")
        vcn = nfet_cascode_bias(table, DESIGN_CORNER, bias, fets, rx)["vcn"]
        branch = input_branch(table, DESIGN_CORNER, bias, fets, vcn)["branch"]
        ry = root(lambda ry: load_vsd(table, fets, bias, branch, ry) - LOAD_VSD, LOAD_VSD / amps / 2,
                  2 * LOAD_VSD / amps, f"RY for {LOAD_VSD:g} V across the loads")
        rx_length = on_grid(length_for(resistance, DESIGN_CORNER, rx), RESISTOR_GRID)
        ry_length = on_grid(length_for(resistance, DESIGN_CORNER, ry), RESISTOR_GRID)
        point = operating_point(table, DESIGN_CORNER, sizing, rb, ohms(resistance, DESIGN_CORNER, rx_length),
                                ohms(resistance, DESIGN_CORNER, ry_length))
        following = replica_sizes(fets, point["currents"])
        if following == replicas:
            return {"rx": rx, "ry": ry, "rx_length": rx_length, "ry_length": ry_length}
        replicas = following
    raise OtaError(f"replica sizes still move after {MOST_PASSES} passes")


def input_vds(table, fets, bias, rx):
    vcn = nfet_cascode_bias(table, DESIGN_CORNER, bias, fets, rx)["vcn"]
    branch = input_branch(table, DESIGN_CORNER, bias, fets, vcn)
    return branch["sn"] - branch["tail"]


def load_vsd(table, fets, bias, amps, ry):
    vcp = pfet_cascode_bias(table, DESIGN_CORNER, bias, fets, ry)["vcp"]
    return VDD - pfet_source(table, DESIGN_CORNER, fets["MCPN"], vcp, VCM, amps, f"pfet cascode at {DESIGN_CORNER}")


def replica_sizes(fets, currents):
    """MIR and MBCN at the current density of the input and nfet cascode, MBCP at that of the pfet cascode."""
    branch = currents["branch"]
    mir = on_grid(fets["MIP"]["count"] * fets["MIP"]["w"] * currents["mir"] / branch, REPLICA_GRID)
    mbcn = on_grid(fets["MCNN"]["count"] * fets["MCNN"]["w"] * currents["mpcn"] / branch, REPLICA_GRID)
    mbcp = max(1, nearest(fets["MCPN"]["count"] * currents["mncp"] / branch))
    return {"MIR": {**INPUT_UNIT, "w": mir, "count": 1}, "MBCN": {**INPUT_UNIT, "w": mbcn, "count": 1},
            "MBCP": units(CASCODE_UNIT, mbcp)}


def sense_resistance(table, corner, fets, amps, cmfb):
    """Least RS that leaves SENSE_LEFT of a unit in the device whose gate sits SWING_SIDE low."""
    device = fets["MSA1"]
    low = nfet_source(table, corner, device, VCM - SWING_SIDE, VDD, SENSE_LEFT * amps, f"sense device at {corner}")
    high = nfet_source(table, corner, device, VCM, cmfb, (2 - SENSE_LEFT) * amps, f"sense device at {corner}")
    difference = (VCM - high) - (VCM - SWING_SIDE - low)
    return (SWING_SIDE - difference) / ((1 - SENSE_LEFT) * amps)


def size_sense_resistor(table, resistance, sizing, biases):
    """RS length of the corner that needs the longest, rounded up onto the grid."""
    needed = {}
    for corner, bias in biases.items():
        values = {name: ohms(resistance, corner, sizing["res"][name]["l"]) for name in ("RB", "RX", "RY")}
        point = operating_point(table, corner, sizing, values["RB"], values["RX"], values["RY"])
        resistor = sense_resistance(table, corner, sizing["fet"], bias["unit"], point["nodes"]["cmfb"])
        needed[corner] = length_for(resistance, corner, resistor)
    return on_grid(binding(needed, least=False)[1], RESISTOR_GRID, math.ceil), needed


# ------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------
def saturation_voltage(corner, device):
    return max(2 * device["id"] / device["gm"], 4 * thermal(corner))


def cascoded(cascode, lower):
    """Output resistance of a cascode over a device of output resistance 1/gds."""
    r_lower = 1 / lower["gds"]
    return (1 + (cascode["gm"] + cascode["gmb"]) * r_lower) / cascode["gds"] + r_lower


def predict(table, resistance, sizing, corner):
    """Gain, bandwidth, swing and supply of the sized OTA at one corner, from the tables."""
    fets = sizing["fet"]
    values = {name: ohms(resistance, corner, entry["l"]) for name, entry in sizing["res"].items()}
    point = operating_point(table, corner, sizing, values["RB"], values["RX"], values["RY"])
    nodes, currents, devices = point["nodes"], point["currents"], point["devices"]

    # gain and bandwidth
    low_side = cascoded(devices["nfet_cascode"], devices["input"])
    high_side = cascoded(devices["pfet_cascode"], devices["load"])
    output = low_side * high_side / (low_side + high_side)
    gm = devices["input"]["gm"]
    parasitic = devices["sense"]["cgg"]

    # swing per side
    low = nodes["sn"] + saturation_voltage(corner, devices["nfet_cascode"])
    high = nodes["un"] - saturation_voltage(corner, devices["pfet_cascode"])

    # supply: MPCN returns through MTR, so it is counted there
    second = current(table, corner, fets["MB2"], nodes["nb"] - nodes["rb"], nodes["pb"] - nodes["rb"], nodes["rb"])
    start_up = current(table, corner, fets["MSU"], VDD - nodes["vcn"], VDD)
    branches = {"mb1": currents["unit"], "mb2": second, "tail": currents["tail"],
                "sense_tails": currents["sense_tails"], "mtr": currents["mtr"], "mncp": currents["mncp"],
                "start_up": start_up}
    leaks = leakage(table, corner, fets)

    return {
        "dc_gain_db":   20 * math.log10(gm * output),
        "ugbw_mhz":     gm / (2 * math.pi * (LOAD_CAP + parasitic)) / 1e6,
        "gm_us":        gm * 1e6,
        "swing_v":      min(VCM - low, high - VCM),
        "i_active_ua":  sum(branches.values()) * 1e6,
        "i_off_na":     sum(leaks.values()) * 1e9,
        "unit_ua":      currents["unit"] * 1e6,
        "r_out_mohm":   output / 1e6,
        "c_par_ff":     parasitic * 1e15,
        "swing_low_v":  low,
        "swing_high_v": high,
        "nodes_v":      nodes,
        "currents_ua":  {name: value * 1e6 for name, value in currents.items()},
        "branches_ua":  {name: value * 1e6 for name, value in branches.items()},
        "leakage_na":   {name: value * 1e9 for name, value in leaks.items()},
        "devices":      {name: {figure: device[figure] for figure in ("id", "gm", "gds", "gmb", "cgg")}
                         for name, device in devices.items()},
    }


# Paths from VDD to VSS with EN low, each by the devices held off on it
# and listed from VDD down.  A path through several off devices is
# taken at its least leaky one, as if that device had the whole supply.
OFF_PATHS = {
    "MP1 into nb":         (("MP1",),),
    "MB2 from pb":         (("MB2",),),
    "MPCN into vcn":       (("MPCN",),),
    "MIR through MTR":     (("MTR",),),
    "MIR through MBCN":    (("MBCN",),),
    "RY through MNCP":     (("MNCP",),),
    "output branches":     (("MLN", "MLP"), ("MCPN", "MCPP"), ("MCNN", "MCNP"), ("MT",)),
    "sense pair A side 1": (("MTA1",),),
    "sense pair A side 2": (("MTA2",),),
    "sense pair B side 1": (("MTB1",),),
    "sense pair B side 2": (("MTB2",),),
    "start-up MSE":        (("MSE",),),
    "start-up MSI":        (("MSI",),),
    "inverter MINVN":      (("MINVN",),),
}


def leakage(table, corner, fets):
    """Estimate of the current of each off path, every off device at VGS = 0 and VDS = VDD."""
    return {path: min(sum(current(table, corner, fets[name], 0.0, VDD) for name in stage) for stage in stages)
            for path, stages in OFF_PATHS.items()}


# ------------------------------------------------------------------
# Off paths of the cell netlist
# ------------------------------------------------------------------
CELL_PORTS    = ("VDD", "VSS", "EN")
FET_LINE      = re.compile(r"^X([A-Z][A-Z0-9]*?)(?:_\d+)?\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+"
                           r"sky130_fd_pr__([np]fet)_01v8\s+W=\S+\s+L=\S+$")
RESISTOR_LINE = re.compile(r"^X([A-Z][A-Z0-9]*)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_\w+\s+L=\S+$")

# gate level that holds each kind of fet off
OFF_LEVEL = {"nfet": "low", "pfet": "high"}


def cell_elements(text):
    """Fets as (name, type, drain, gate, source) and resistors as (name, a, b) of the ota subcircuit."""
    lines = [line.strip() for line in text.splitlines()]
    starts = [number for number, line in enumerate(lines) if line.split()[:2] == [".subckt", "ota"]]
    if len(starts) != 1:
        raise OtaError(f"the netlist has {len(starts)} '.subckt ota' lines, expected exactly one")
    ports = lines[starts[0]].split()[2:]
    missing = [port for port in CELL_PORTS if port not in ports]
    if missing:
        raise OtaError(f"the ota subcircuit has no port {' '.join(missing)}")

    fets, resistors = [], []
    for line in lines[starts[0] + 1:]:
        if line == ".ends ota":
            return fets, resistors
        if not line or line.startswith("*"):
            continue
        fet = FET_LINE.match(line)
        resistor = RESISTOR_LINE.match(line)
        if fet:
            name, drain, gate, source, _, kind = fet.groups()
            fets.append((name, kind, drain, gate, source))
        elif resistor:
            resistors.append(resistor.groups())
        else:
            raise OtaError(f"unparsed line in the ota subcircuit: '{line}'")
    raise OtaError("the ota subcircuit has no '.ends ota' line")


def held_levels(fets, resistors):
    """Level of every net that EN low ties to a rail through on switches and resistors."""
    levels = {"VDD": "high", "VSS": "low", "EN": "low"}
    while True:
        links = [(a, b) for _, a, b in resistors]
        links += [(drain, source) for _, kind, drain, gate, source in fets
                  if gate in levels and levels[gate] != OFF_LEVEL[kind]]
        changed = False
        for a, b in links:
            for near, far in ((a, b), (b, a)):
                if near in levels and levels.get(far, levels[near]) != levels[near]:
                    raise OtaError(f"with EN low, {near} and {far} are joined but held at opposite rails")
                if near in levels and far not in levels:
                    levels[far] = levels[near]
                    changed = True
        if not changed:
            return levels


def leaking_devices(text):
    """Fets held off by EN low that lie on a path from VDD to VSS, every other device taken as conducting."""
    fets, resistors = cell_elements(text)
    levels = held_levels(fets, resistors)
    held_off = {name for name, kind, _, gate, _ in fets if levels.get(gate) == OFF_LEVEL[kind]}

    # nets joined by conducting devices form one group
    group = {}

    def find(net):
        group.setdefault(net, net)
        while group[net] != net:
            net = group[net]
        return net

    joined = [(a, b) for _, a, b in resistors]
    joined += [(drain, source) for name, _, drain, _, source in fets if name not in held_off]
    for a, b in joined:
        group[find(a)] = find(b)
    top, bottom = find("VDD"), find("VSS")
    if top == bottom:
        raise OtaError("with EN low, a path from VDD to VSS holds no device that is held off")

    # off devices between groups, on simple paths from VDD to VSS
    edges = {(name, frozenset((find(drain), find(source)))) for name, _, drain, _, source in fets
             if name in held_off and find(drain) != find(source)}
    found = set()

    def walk(node, visited, names):
        if node == bottom:
            found.update(names)
            return
        for name, ends in edges:
            if node in ends:
                (other,) = ends - {node}
                if other not in visited:
                    walk(other, visited | {other}, names | {name})

    walk(top, {top}, frozenset())
    return found


def off_path_problems(text, paths=None):
    """Devices by name whose place in the off paths disagrees with the cell netlist, and why."""
    paths = OFF_PATHS if paths is None else paths
    named = {name for stages in paths.values() for stage in stages for name in stage}
    leaking = leaking_devices(text)
    problems = {name: "is held off on a path from VDD to VSS but is in no off path" for name in leaking - named}
    problems.update({name: "is in an off path but is not held off on a path from VDD to VSS"
                     for name in named - leaking})
    return problems


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------
BANNER = """\
# ------------------------------------------------------------------
# ota.toml    device sizes of the telescopic OTA
# ------------------------------------------------------------------
# Generated by rungm size ota from the device tables; do not edit by hand.
"""


def sizing_text(sizing):
    lines = [BANNER.rstrip("\n")]
    for name in FET_ORDER:
        device = sizing["fet"][name]
        lines += ["", f"[fet.{name}]", f'type  = "{device["type"]}"', f"w     = {float(device['w'])!r}",
                  f"l     = {float(device['l'])!r}", f"count = {int(device['count'])}"]
    for name in RES_ORDER:
        resistor = sizing["res"][name]
        lines += ["", f"[res.{name}]", f'type  = "{resistor["type"]}"', f"l     = {float(resistor['l'])!r}"]
    return "\n".join(lines) + "\n"


def targets():
    return {
        "vdd_v":                VDD,
        "vcm_v":                VCM,
        "sample_pf":            SAMPLE_CAP * 1e12,
        "feedback_pf":          FEEDBACK_CAP * 1e12,
        "load_pf":              LOAD_CAP * 1e12,
        "settle_tau_us":        SETTLE_TAU * 1e6,
        "gm_margin":            GM_MARGIN,
        "design_corner":        DESIGN_CORNER,
        "unit_ua":              UNIT_CURRENT * 1e6,
        "mirror_ratio":         MIRROR_RATIO,
        "gm_id_least":          GM_ID_LEAST,
        "swing_side_v":         SWING_SIDE,
        "sense_left_units":     SENSE_LEFT,
        "sense_source_least_v": SENSE_SOURCE_LEAST,
        "input_vds_v":          INPUT_VDS,
        "load_vsd_v":           LOAD_VSD,
    }


def run(root, build, corner_names=None):
    """Sizes the OTA from every corner, writes the sizing and the predictions of corner_names, returns the paths."""
    root, build = Path(root), Path(build)
    corner_names = list(corner_names or corners.CORNERS)
    for corner in corner_names:
        corners.check(corner)
    table = tables.Tables(build / "tables")
    resistance = resistor_lines(build / "sizing" / "resistor")
    sizing, record = size(table, resistance)

    sizing_path = root / "sizing" / "ota.toml"
    sizing_path.parent.mkdir(parents=True, exist_ok=True)
    sizing_path.write_text(sizing_text(sizing))
    render.load_ota_sizing(sizing_path)

    predictions = {corner: predict(table, resistance, sizing, corner) for corner in corner_names}
    summary_path = build / "sizing" / "ota.json"
    summary = {"targets": targets(), "design": record, "resistor": resistance, "corners": predictions}
    summary_path.write_text(json.dumps(summary, indent=2) + "\n")

    print(f"rungm: ota on {record['tail_units']} tail units, {record['input_count']} input and "
          f"{record['sense_count']} sense instances; gm binds at {record['gm_corner']}")
    print(f"{'corner':<8}{'unit uA':>9}{'gain dB':>9}{'UGBW MHz':>10}{'gm uS':>8}{'swing V':>9}"
          f"{'on uA':>8}{'off nA':>8}")
    for corner, found in predictions.items():
        print(f"{corner:<8}{found['unit_ua']:>9.3f}{found['dc_gain_db']:>9.1f}{found['ugbw_mhz']:>10.2f}"
              f"{found['gm_us']:>8.1f}{found['swing_v']:>9.3f}{found['i_active_ua']:>8.1f}{found['i_off_na']:>8.3f}")
    return [sizing_path, summary_path]
