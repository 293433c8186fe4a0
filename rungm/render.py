# ------------------------------------------------------------------
# render.py    Jinja2 rendering of cells, benches and layouts
# ------------------------------------------------------------------
import tomllib
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent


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
    return sizing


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
