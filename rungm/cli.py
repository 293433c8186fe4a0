# ------------------------------------------------------------------
# cli.py    the rungm command
# ------------------------------------------------------------------
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import jinja2

from rungm import loop, render

CELLS   = ["receptor"]
BENCHES = ["transfer", "kick", "loop"]


def sizing_context(root):
    sizing = render.load_sizing(Path(root) / "sizing" / "receptor.toml")
    return {"fet_sizes": sizing["fet"], "pnp": sizing["pnp"], "ibias_na": sizing["ibias_na"],
            "caps": sizing.get("cap", {})}


def netlist(root, build):
    context = sizing_context(root)
    context["loop_sweep"] = loop.SWEEP
    context["loop_decades"] = loop.DECADES
    written = []
    for cell in CELLS:
        written.append(render.render(f"cells/{cell}.spice.j2", build / "cells" / f"{cell}.spice", root, **context))
    for bench in BENCHES:
        written.append(render.render(f"benches/{bench}.sp.j2", build / "benches" / f"{bench}.sp", root, **context))
    return written


def magic_rcfile():
    pdk_root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not rcfile.is_file():
        raise RuntimeError(f"no Magic start-up file for kit '{pdk}' at {rcfile}")
    return rcfile


def layout(root, build):
    if shutil.which("magic") is None:
        raise RuntimeError("magic is not on PATH")
    rcfile = magic_rcfile()
    context = sizing_context(root)
    folder = build / "layout"
    (build / "gds").mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        script = render.render(f"layout/{cell}.tcl.j2", folder / f"{cell}.tcl", root, **context)
        log = folder / f"{cell}.log"
        gds = build / "gds" / f"{cell}.gds"

        # A GDS left from an earlier run must not pass for this one.
        gds.unlink(missing_ok=True)

        # Magic runs from build/layout, so the cell's .mag lands beside the script.
        with open(log, "w") as handle:
            result = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                cwd=folder, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
            )
        if result.returncode != 0 or not gds.is_file():
            raise RuntimeError(f"Magic failed on {script} (exit {result.returncode}), see {log}")
        written.append(gds)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rungm")
    parser.add_argument("--root", default=".", help="project root")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist", help="render cell netlists and benches")
    commands.add_parser("layout", help="render layout scripts and run Magic")
    arguments = parser.parse_args(argv)

    root = Path(arguments.root).resolve()
    build = root / "build"
    try:
        if arguments.command == "netlist":
            written = netlist(root, build)
        else:
            written = layout(root, build)
    except jinja2.TemplateError as error:
        print(f"rungm: template error: {error}", file=sys.stderr)
        return 1
    except (render.SizingError, RuntimeError) as error:
        print(f"rungm: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"rungm: wrote {path.relative_to(root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
