# ------------------------------------------------------------------
# cli.py    the rungm command
# ------------------------------------------------------------------
import argparse
import importlib.metadata
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import jinja2

from rungm import corners, kick, loop, ota, render, spice, stack, tables, verify

CELLS        = ["receptor", "ota"]
LAYOUT_CELLS = ["receptor"]
BENCHES      = ["transfer", "kick", "loop", "startup", "openloop", "supply", "wake", "swing"]

WORKERS_HELP = "ngspice runs at a time, one corner each; default the cores this process may use"


def sizing_context(root):
    sizing = render.load_sizing(Path(root) / "sizing" / "receptor.toml")
    return {"fet_sizes": sizing["fet"], "pnp": sizing["pnp"], "ibias_na": sizing["ibias_na"],
            "caps": sizing.get("cap", {})}


def netlist(root, build):
    context = sizing_context(root)
    context["loop_sweep"] = loop.SWEEP
    context["base_current"] = loop.BASE_CURRENT
    context["base_frequency"] = loop.BASE_FREQUENCY
    context["base_data"] = loop.BASE_DATA
    context["conditions"] = loop.CONDITIONS
    context["step_conditions"] = [(suffix, current) for suffix, current in loop.CONDITIONS
                                  if suffix in kick.STEP_CONDITIONS]
    context["wait_periods"] = kick.WAIT_PERIODS
    context["read_periods"] = kick.READ_PERIODS
    context["floor_factor"] = kick.FLOOR_FACTOR
    context["ota"] = render.load_ota_sizing(Path(root) / "sizing" / "ota.toml")
    context.update(render.OTA_BENCH)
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
    for cell in LAYOUT_CELLS:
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


def print_workers(workers):
    print(f"rungm: {workers} corner{'' if workers == 1 else 's'} at a time")


def positive_count(text):
    """argparse type of --workers."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not a positive number of workers")
    return value


def build_tables(root, build, corner_names, plot, workers):
    start = time.monotonic()
    print_workers(workers)
    seconds = tables.build(build / "tables", build / "tables" / "run", corner_names, workers)
    for corner, spent in seconds.items():
        print(f"rungm: tables at {corner} in {spent:.1f} s")
    print(f"rungm: tables of {', '.join(seconds)} in {time.monotonic() - start:.1f} s")
    written = [path for corner in seconds for path in (tables.fet_path(build / "tables", corner),
                                                      tables.pnp_path(build / "tables", corner))]
    if plot:
        from rungm import plots
        table = tables.Tables(build / "tables", corner_names)
        lower, upper = stack.sizes(render.load_sizing(root / "sizing" / "receptor.toml"))
        lines = stack.device_lines(receptor_netlist(root, build).read_text())
        simulated = {corner: stack.simulate(corner, lines, build / "stack" / "curve" / corner) for corner in corner_names}
        written += plots.write(table, lower, upper, simulated, build / "plots")
    return written


def table_status(build, corner_names):
    found = tables.problems(build / "tables", corner_names)
    for line in found:
        print(f"rungm: {line}")
    if not found:
        print(f"rungm: tables of {', '.join(corner_names)} complete")
    return not found


def version():
    """Version and the folder the package runs from, so that an old installed copy shows."""
    try:
        number = importlib.metadata.version("rungm")
    except importlib.metadata.PackageNotFoundError:
        number = "not installed"
    return f"rungm {number} ({Path(__file__).resolve().parent})"


class PrintVersion(argparse.Action):
    """argparse's own version action wraps a long folder name over two lines."""

    def __call__(self, parser, namespace, values, option_string=None):
        print(version())
        parser.exit()


def receptor_netlist(root, build):
    return render.render("cells/receptor.spice.j2", build / "stack" / "receptor.spice", root, **sizing_context(root))


def stack_model(root, build, corner_names, run_check, workers):
    sizing = render.load_sizing(root / "sizing" / "receptor.toml")
    lower, upper = stack.sizes(sizing)
    table = tables.Tables(build / "tables", corner_names)
    print(f"rungm: stack of {stack.LOWER} {lower[0]:g}/{lower[1]:g} and {stack.UPPER} {upper[0]:g}/{upper[1]:g} um")
    print(f"{'corner':<8}{'current':>9}{'V1':>9}{'V2':>9}{'V2/V1':>8}")
    for corner in corner_names:
        rows = stack.curve(table, corner, lower, upper)
        for row in rows:
            print(f"{corner:<8}{stack.current_text(row['current']):>9}{row['v1']:>9.4f}{row['v2']:>9.4f}"
                  f"{row['v2'] / row['v1']:>8.3f}")
        low, high = (stack.current_text(current) for current in stack.SLOPE_RANGE)
        lower_slope, upper_slope = (1000 * stack.slope_per_decade(rows, key) for key in ("v1", "v2"))
        print(f"{corner:<8}slope from {low} to {high}: V2 {upper_slope:.1f} mV/decade, "
              f"V1 {lower_slope:.1f} (twice V1 would give {2 * lower_slope:.1f})")
    if not run_check:
        return True

    netlist = receptor_netlist(root, build).read_text()
    print_workers(workers)
    (judged, worst), _ = stack.check(table, sizing, netlist, build / "stack" / "check", corner_names,
                                     workers=workers)
    for line in stack.report(judged, worst):
        print(line)
    passed = not any(row["fails"] for row in judged)
    print(f"stack: {'PASS' if passed else 'FAIL'}")
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rungm")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--version", action=PrintVersion, nargs=0,
                        help="print the version and the package folder, and exit")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist", help="render cell netlists and benches")
    commands.add_parser("layout", help="render layout scripts and run Magic")
    table_command = commands.add_parser("tables", help="device tables at every sign-off corner")
    table_command.add_argument("--corner", action="append", help="one corner (repeatable); default all")
    table_command.add_argument("--plot", action="store_true", help="also write plots into build/plots")
    table_command.add_argument("--status", action="store_true",
                               help="list missing or cut tables and build nothing; exit 1 if any")
    table_command.add_argument("--workers", type=positive_count, metavar="N", help=WORKERS_HELP)
    stack_command = commands.add_parser("stack", help="feedback-stack model with body effect")
    stack_command.add_argument("--corner", action="append", help="one corner (repeatable); default all")
    stack_command.add_argument("--check", action="store_true", help="compare V2 with ngspice at three currents")
    stack_command.add_argument("--workers", type=positive_count, metavar="N", help=WORKERS_HELP)
    size_command = commands.add_parser("size", help="size a block from the tables and write its predictions")
    size_command.add_argument("block", choices=["ota"])
    verify_command = commands.add_parser("verify", help="predictions against own ngspice runs at every corner")
    verify_command.add_argument("block", choices=["ota"])
    verify_command.add_argument("--corner", action="append", help="one corner (repeatable); default all")
    verify_command.add_argument("--workers", type=positive_count, metavar="N", help=WORKERS_HELP)
    arguments = parser.parse_args(argv)

    root = Path(arguments.root).resolve()
    build = root / "build"
    corner_names = list(dict.fromkeys(getattr(arguments, "corner", None) or corners.CORNERS))
    requested = getattr(arguments, "workers", None)
    workers = tables.worker_count(len(corner_names), requested)
    try:
        for corner in corner_names:
            corners.check(corner)
        if arguments.command == "netlist":
            written = netlist(root, build)
        elif arguments.command == "layout":
            written = layout(root, build)
        elif arguments.command == "tables" and arguments.status:
            if arguments.plot:
                raise RuntimeError("--status builds nothing, so it takes no --plot")
            if requested is not None:
                raise RuntimeError("--status builds nothing, so it takes no --workers")
            return 0 if table_status(build, corner_names) else 1
        elif arguments.command == "tables":
            written = build_tables(root, build, corner_names, arguments.plot, workers)
        elif arguments.command == "size":
            written = ota.run(root, build)
        elif arguments.command == "verify":
            print_workers(workers)
            return 0 if verify.ota(root, build, corner_names, workers) else 1
        else:
            if requested is not None and not arguments.check:
                raise RuntimeError("--workers sets the ngspice runs of --check, so it needs --check")
            return 0 if stack_model(root, build, corner_names, arguments.check, workers) else 1
    except jinja2.TemplateError as error:
        print(f"rungm: template error: {error}", file=sys.stderr)
        return 1
    except (render.SizingError, tables.TableError, stack.StackError, spice.SpiceError,
            corners.CornerError, ota.OtaError, verify.VerifyError, RuntimeError) as error:
        print(f"rungm: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"rungm: wrote {path.relative_to(root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
