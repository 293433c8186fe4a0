# ------------------------------------------------------------------
# render.py    Jinja2 rendering of cells, benches and layouts
# ------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent

CAP_TYPES  = {"CB": ("mim",), "CG": ("mim", "nfet")}
CAP_FIELDS = ("type", "w", "l", "count")

# Limits of the kit's generators.  Outside 2 to 30 um the MIM generator
# clamps the plate, so the layout no longer matches the netlist; the
# nfet check loops for ever once w and l both pass 28 um.
MIM_SIDE_LEAST  = 2.0
MIM_SIDE_MOST   = 30.0
NFET_W_LEAST    = 0.42
NFET_SIDES_MOST = 28.0

# The nfet capacitor's gate stub runs down its channel between the
# drain and source strips on metal 1, and shorts to them when shorter.
NFET_CAP_L_LEAST = 0.5


class SizingError(Exception):
    pass


def load_sizing(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            sizing = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{path}: sizing file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    for key in ("pnp", "fet", "ibias_na"):
        if key not in sizing:
            raise SizingError(f"{path}: no '{key}' entry")
    for name, device in sizing["fet"].items():
        for field in ("type", "w", "l"):
            if field not in device:
                raise SizingError(f"{path}: device {name} has no '{field}'")
        if device["type"] not in ("nfet", "pfet"):
            raise SizingError(f"{path}: device {name} has type '{device['type']}'")
        if device["w"] <= 0 or device["l"] <= 0:
            raise SizingError(f"{path}: device {name} has a size that is not positive")
    check_caps(path, sizing.get("cap", {}))
    return sizing


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_caps(path, caps):
    if not isinstance(caps, dict):
        raise SizingError(f"{path}: 'cap' is not a table")
    for name, cap in caps.items():
        if name not in CAP_TYPES:
            raise SizingError(f"{path}: cap {name} is not one of {', '.join(CAP_TYPES)}")
        if not isinstance(cap, dict):
            raise SizingError(f"{path}: cap {name} is not a table")
        for field in CAP_FIELDS:
            if field not in cap:
                raise SizingError(f"{path}: cap {name} has no '{field}'")
        for field in cap:
            if field not in CAP_FIELDS:
                raise SizingError(f"{path}: cap {name} has an unknown field '{field}'")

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
            if width < NFET_W_LEAST or length < NFET_CAP_L_LEAST:
                raise SizingError(f"{path}: cap {name} is an nfet of w {width} l {length} um; "
                                  f"it needs w >= {NFET_W_LEAST} and l >= {NFET_CAP_L_LEAST}")
            if width > NFET_SIDES_MOST and length > NFET_SIDES_MOST:
                raise SizingError(f"{path}: cap {name} is an nfet over {NFET_SIDES_MOST} um in both w and l, "
                                  f"which the kit's generator cannot draw")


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
