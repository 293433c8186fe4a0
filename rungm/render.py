# ------------------------------------------------------------------
# render.py    Jinja2 rendering of cells, benches and layouts
# ------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent

SIZING_KEYS = ("ibias_na", "pnp", "fet", "cap")

FETS       = ("MPE", "MPA", "MN2", "MN1", "MD1", "MD2", "ML1", "ML2", "MT", "MPR", "MNR", "MBD")
FET_TYPES  = ("nfet", "pfet")
FET_FIELDS = ("type", "w", "l")

# least sizes of the kit's nfet_01v8 and pfet_01v8 generators, in um
FET_LEAST  = {"w": 0.42, "l": 0.15}

# The kit's model file holds more pnp_05v5 variants than these, but
# Magic's generator draws only these two and the layout fails on any
# other.
PNPS = ("sky130_fd_pr__pnp_05v5_W0p68L0p68", "sky130_fd_pr__pnp_05v5_W3p40L3p40")

CAP_TYPES  = {"CB": ("mim",), "CG": ("mim", "nfet")}
CAP_FIELDS = ("type", "w", "l", "count")

# Limits of the kit's generators.  Outside 2 to 30 um the MIM generator
# clamps the plate, so the layout no longer matches the netlist; the
# nfet check loops for ever once w and l both pass 28 um.
MIM_SIDE_LEAST  = 2.0
MIM_SIDE_MOST   = 30.0
NFET_SIDES_MOST = 28.0

# The nfet capacitor's gate stub runs down its channel between the
# drain and source strips on metal 1, and shorts to them when shorter.
NFET_CAP_L_LEAST = 0.5

# OTA benches: reset level, load per side, AC sweep, the wake run and
# the swing sweep.
# The wake run's operating point starts from the running reference
# (nodeset on its gates, near their value at every corner).
OTA_BENCH = {
    "vcm":            0.9,
    "load_pf":        2,
    "openloop_sweep": "dec 20 1 10g",
    "wake_edge_us":   1,
    "wake_stop_us":   6,
    "wake_band":      0.1,
    "wake_nodeset":   {"nb": 0.6, "pb": 0.7},
    "swing_limit_mv": 5,
    "swing_step_uv":  1,
    "swing_ramp_s":   10,
}


class SizingError(Exception):
    pass


def read_toml(path, missing=""):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{path}: sizing file not found{missing}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


def load_sizing(path):
    path = Path(path)
    sizing = read_toml(path)

    for key in ("pnp", "fet", "ibias_na"):
        if key not in sizing:
            raise SizingError(f"{path}: no '{key}' entry")
    for key in sizing:
        if key not in SIZING_KEYS:
            raise SizingError(f"{path}: unknown key {shown(key)} at top level")

    ibias = sizing["ibias_na"]
    if not is_number(ibias) or ibias <= 0:
        raise SizingError(f"{path}: ibias_na is {shown(ibias)}, not a positive number of nA")

    check_pnp(path, sizing["pnp"])
    check_fets(path, sizing["fet"])
    check_caps(path, sizing.get("cap", {}))
    return sizing


def shown(value):
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, str):
        return repr(value)
    return str(value)


def check_pnp(path, pnp):
    if not isinstance(pnp, dict):
        raise SizingError(f"{path}: 'pnp' is not a table")
    for name in pnp:
        if name != "Q1":
            raise SizingError(f"{path}: pnp {shown(name)} is not a device of the receptor cell, which has only Q1")
    if "Q1" not in pnp:
        raise SizingError(f"{path}: pnp has no 'Q1'")
    if pnp["Q1"] not in PNPS:
        raise SizingError(f"{path}: pnp Q1 is {shown(pnp['Q1'])}, which Magic cannot draw; "
                          f"use {' or '.join(PNPS)}")


def check_fets(path, fets):
    if not isinstance(fets, dict):
        raise SizingError(f"{path}: 'fet' is not a table")
    for name in fets:
        if name not in FETS:
            raise SizingError(f"{path}: fet {shown(name)} is not a device of the receptor cell "
                              f"({' '.join(FETS)})")
    missing = [name for name in FETS if name not in fets]
    if missing:
        raise SizingError(f"{path}: no entry for fet {' '.join(missing)}")

    for name, device in fets.items():
        check_fields(path, f"fet {name}", device, FET_FIELDS)
        if device["type"] not in FET_TYPES:
            raise SizingError(f"{path}: fet {name} has type {shown(device['type'])}, not {' or '.join(FET_TYPES)}")
        for field in ("w", "l"):
            value = device[field]
            if not is_number(value):
                raise SizingError(f"{path}: fet {name} has {field} = {shown(value)}, which is not a number")
            if value <= 0:
                raise SizingError(f"{path}: fet {name} has {field} = {shown(value)}, which is not positive")
            if value < FET_LEAST[field]:
                raise SizingError(f"{path}: fet {name} has {field} = {shown(value)} um, "
                                  f"below the kit's least {field} of {FET_LEAST[field]} um")


def check_fields(path, label, entry, fields):
    if not isinstance(entry, dict):
        raise SizingError(f"{path}: {label} is not a table")
    for field in fields:
        if field not in entry:
            raise SizingError(f"{path}: {label} has no '{field}'")
    for field in entry:
        if field not in fields:
            raise SizingError(f"{path}: {label} has an unknown key {shown(field)}")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_caps(path, caps):
    if not isinstance(caps, dict):
        raise SizingError(f"{path}: 'cap' is not a table")
    for name, cap in caps.items():
        if name not in CAP_TYPES:
            raise SizingError(f"{path}: cap {name} is not one of {', '.join(CAP_TYPES)}")
        check_fields(path, f"cap {name}", cap, CAP_FIELDS)

        kind = cap["type"]
        if name == "CB" and kind == "nfet":
            raise SizingError(f"{path}: cap CB has type 'nfet', but PHOTO sits below an nfet's threshold; use 'mim'")
        if kind not in CAP_TYPES[name]:
            raise SizingError(f"{path}: cap {name} has type '{kind}', not {' or '.join(CAP_TYPES[name])}")

        for field in ("w", "l"):
            if not is_number(cap[field]):
                raise SizingError(f"{path}: cap {name} has a {field} that is not a number")
            if cap[field] <= 0:
                raise SizingError(f"{path}: cap {name} has a {field} that is not positive")
        count = cap["count"]
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise SizingError(f"{path}: cap {name} has a count that is not a whole number of at least 1")

        width, length = cap["w"], cap["l"]
        if kind == "mim":
            if not (MIM_SIDE_LEAST <= width <= MIM_SIDE_MOST and MIM_SIDE_LEAST <= length <= MIM_SIDE_MOST):
                raise SizingError(f"{path}: cap {name} is a MIM of {width} x {length} um; "
                                  f"the kit draws {MIM_SIDE_LEAST} to {MIM_SIDE_MOST} um a side")
        else:
            if width < FET_LEAST["w"] or length < NFET_CAP_L_LEAST:
                raise SizingError(f"{path}: cap {name} is an nfet of w {width} l {length} um; "
                                  f"it needs w >= {FET_LEAST['w']} and l >= {NFET_CAP_L_LEAST}")
            if width > NFET_SIDES_MOST and length > NFET_SIDES_MOST:
                raise SizingError(f"{path}: cap {name} is an nfet over {NFET_SIDES_MOST} um in both w and l, "
                                  f"which the kit's generator cannot draw")


# ------------------------------------------------------------------
# OTA sizing
# ------------------------------------------------------------------
OTA_FETS = {
    "nfet": ("MIP", "MIN", "MT", "MCNN", "MCNP", "MSA1", "MSA2", "MSB1", "MSB2", "MTA1", "MTA2", "MTB1",
             "MTB2", "MB1", "MB2", "MBCN", "MIR", "MTR", "MNCP", "MSN", "MSI", "MSO", "MINVN", "MON", "MOCN"),
    "pfet": ("MCPN", "MCPP", "MLN", "MLP", "MDC", "MDCC", "MP1", "MP2", "MPCN", "MBCP", "MSE", "MSU",
             "MINVP", "MOP", "MOCP", "MOCM"),
}
OTA_RESISTORS   = ("RB", "RSA", "RSB", "RX", "RY")
OTA_FET_FIELDS  = ("type", "w", "l", "count")
OTA_RES_FIELDS  = ("type", "l")
OTA_KEYS        = ("fet", "res")

# The kit's xhigh_po resistor of 0.35 um width; its generator draws
# 0.5 um and longer.
RES_TYPES       = ("xhigh_po_0p35",)
RES_LEAST_L     = 0.5

# Halves of the circuit that must be drawn alike.
OTA_MATCHED     = (("MIP", "MIN"), ("MCNN", "MCNP"), ("MCPN", "MCPP"), ("MLN", "MLP"),
                   ("MSA1", "MSA2", "MSB1", "MSB2"), ("MTA1", "MTA2", "MTB1", "MTB2"), ("MP1", "MP2"),
                   ("RSA", "RSB"))


def load_ota_sizing(path):
    path = Path(path)
    sizing = read_toml(path, "; run 'rungm size ota'")

    for key in sizing:
        if key not in OTA_KEYS:
            raise SizingError(f"{path}: unknown key {shown(key)} at top level")
    for key in OTA_KEYS:
        if not isinstance(sizing.get(key), dict):
            raise SizingError(f"{path}: no '{key}' table")

    fets, resistors = sizing["fet"], sizing["res"]
    kinds = {name: kind for kind, names in OTA_FETS.items() for name in names}
    check_ota_names(path, "fet", fets, kinds)
    for name, device in fets.items():
        check_fields(path, f"fet {name}", device, OTA_FET_FIELDS)
        if device["type"] != kinds[name]:
            raise SizingError(f"{path}: fet {name} has type {shown(device['type'])}, but the cell draws an {kinds[name]}")
        for field in ("w", "l"):
            value = device[field]
            if not is_number(value) or value < FET_LEAST[field]:
                raise SizingError(f"{path}: fet {name} has {field} = {shown(value)}, "
                                  f"not a number of at least {FET_LEAST[field]} um")
        check_count(path, f"fet {name}", device["count"])

    check_ota_names(path, "resistor", resistors, OTA_RESISTORS)
    for name, resistor in resistors.items():
        check_fields(path, f"resistor {name}", resistor, OTA_RES_FIELDS)
        if resistor["type"] not in RES_TYPES:
            raise SizingError(f"{path}: resistor {name} has type {shown(resistor['type'])}, "
                              f"not {' or '.join(RES_TYPES)}")
        if not is_number(resistor["l"]) or resistor["l"] < RES_LEAST_L:
            raise SizingError(f"{path}: resistor {name} has l = {shown(resistor['l'])}, "
                              f"not a number of at least {RES_LEAST_L} um")

    for group in OTA_MATCHED:
        entries = [fets.get(name) or resistors.get(name) for name in group]
        if any(entry != entries[0] for entry in entries):
            raise SizingError(f"{path}: {', '.join(group)} must be sized alike")
    return sizing


def check_ota_names(path, kind, entries, names):
    for name in entries:
        if name not in names:
            raise SizingError(f"{path}: {kind} {shown(name)} is not a device of the ota cell")
    missing = [name for name in names if name not in entries]
    if missing:
        raise SizingError(f"{path}: no entry for {kind} {' '.join(missing)}")


def check_count(path, label, count):
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise SizingError(f"{path}: {label} has a count of {shown(count)}, not a whole number of at least 1")


def environment(root=ROOT):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(Path(root) / "templates")),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(template, target, root=ROOT, **context):
    text = environment(root).get_template(template).render(**context)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target
