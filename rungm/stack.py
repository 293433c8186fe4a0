# ------------------------------------------------------------------
# stack.py    feedback-stack model with body effect, and its check
# ------------------------------------------------------------------
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rungm import corners, loop, spice, tables

# lower device: mid to VSS; upper device: OUT to mid, body on VSS
LOWER = "MN1"
UPPER = "MN2"
LOWER_NODES = ("mid", "mid", "VSS", "VSS")
UPPER_NODES = ("OUT", "OUT", "mid", "VSS")

# stack currents: figure suffix and current in A
CHECK_CURRENTS = [("10p", 1e-11), ("1n", 1e-9), ("100n", 1e-7)]
CURVE_CURRENTS = [(f"{label}", 10.0 ** exponent) for label, exponent in
                  (("1p", -12), ("10p", -11), ("100p", -10), ("1n", -9), ("10n", -8), ("100n", -7), ("1u", -6))]

# the receptor's stack currents, over which the slope is fitted
SLOPE_RANGE = (1e-10, 1e-7)

# largest V2 error, as a share of V2
LIMIT = 0.02


class StackError(Exception):
    pass


def current_text(current):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if current >= scale * 0.999:
            return f"{current / scale:g} {unit}"
    return f"{current:.3g} A"


# ------------------------------------------------------------------
# Model
# ------------------------------------------------------------------
def sizes(sizing):
    """W and L of the lower and upper stack devices in um."""
    found = {}
    for name in (LOWER, UPPER):
        device = sizing.get("fet", {}).get(name)
        if device is None:
            raise StackError(f"the sizing has no stack device {name}")
        if device["type"] != "nfet":
            raise StackError(f"stack device {name} is a {device['type']}, not an nfet")
        found[name] = (float(device["w"]), float(device["l"]))
    return found[LOWER], found[UPPER]


def voltages(tables, corner, lower, upper, current):
    """V1 and V2 of the stack at one current, the upper source lifted by V1."""
    v1 = tables.diode_vgs(corner, "nfet", *lower, current, 0.0)
    v2 = v1 + tables.diode_vgs(corner, "nfet", *upper, current, v1)
    return v1, v2


def curve(tables, corner, lower, upper, currents=CURVE_CURRENTS):
    rows = []
    for label, current in currents:
        v1, v2 = voltages(tables, corner, lower, upper, current)
        rows.append({"label": label, "current": current, "v1": v1, "v2": v2})
    return rows


def slope_per_decade(rows, key="v2"):
    """Least-squares slope of V2 (or V1) against log10 of the current over SLOPE_RANGE, in V."""
    low, high = SLOPE_RANGE
    rows = [row for row in rows if low * 0.999 <= row["current"] <= high * 1.001]
    count = len(rows)
    if count < 2:
        raise StackError("a slope needs two currents or more")
    xs = [math.log10(row["current"]) for row in rows]
    ys = [row[key] for row in rows]
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


# ------------------------------------------------------------------
# ngspice sweep of the stack as netlisted
# ------------------------------------------------------------------
def device_lines(netlist):
    """The two stack instances of the receptor netlist, checked for their nets."""
    try:
        lines = loop.logical_lines(netlist)
    except loop.LoopError as error:
        raise StackError(f"receptor netlist: {error}") from None
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].upper() in (f"X{LOWER}", f"X{UPPER}"):
            name = words[0].upper()[1:]
            if name in found:
                raise StackError(f"the receptor netlist holds X{name} twice")
            found[name] = line.strip()
    for name, nodes in ((LOWER, LOWER_NODES), (UPPER, UPPER_NODES)):
        if name not in found:
            raise StackError(f"the receptor netlist has no X{name}")
        words = found[name].split()
        if len(words) < 6 or tuple(words[1:5]) != nodes:
            raise StackError(f"X{name} in the receptor netlist is not on {' '.join(nodes)}: '{found[name]}'")
        if words[5] != "sky130_fd_pr__nfet_01v8":
            raise StackError(f"X{name} in the receptor netlist is a {words[5]}, not sky130_fd_pr__nfet_01v8")
    return [found[UPPER], found[LOWER]]


def stack_deck(corner, lines, currents):
    deck = [f"* stack sweep at {corner}", corners.header(corner).rstrip(), ".option gmin=1e-15 abstol=1e-16", ""]
    deck += [".subckt stack OUT mid VSS", *lines, ".ends stack", ""]
    for label, current in currents:
        deck.append(f"xs{label} out{label} mid{label} 0 stack")
        deck.append(f"is{label} 0 out{label} {current:g}")
    deck += ["", ".control", "op"]
    for label, _ in currents:
        deck.append(f"let v1_{label} = v(mid{label})")
        deck.append(f"let v2_{label} = v(out{label})")
        deck.append(f"print v1_{label} v2_{label}")
    deck += [".endc", ".end"]
    return "\n".join(deck) + "\n"


def simulate(corner, lines, folder, currents=CURVE_CURRENTS):
    names = [f"v{node}_{label}" for label, _ in currents for node in (1, 2)]
    values = spice.run(stack_deck(corner, lines, currents), folder, names)
    return {label: (values[f"v1_{label}"], values[f"v2_{label}"]) for label, _ in currents}


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------
def compare(rows, limit=LIMIT):
    """Errors of model against ngspice V2; rows hold corner, current, model and simulated V2."""
    if not rows:
        raise StackError("nothing to compare")
    judged = []
    for row in rows:
        model, simulated = row["model"], row["simulated"]
        for name, value in (("model", model), ("ngspice", simulated)):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StackError(f"{row['corner']} {current_text(row['current'])}: {name} V2 is not a number ({value!r})")
        if simulated <= 0:
            raise StackError(f"{row['corner']} {current_text(row['current'])}: ngspice V2 of {simulated:g} V is not positive")
        error = (model - simulated) / simulated
        judged.append({**row, "error": error, "fails": abs(error) > limit})
    worst = max(judged, key=lambda row: abs(row["error"]))
    return judged, worst


def report(judged, worst, limit=LIMIT):
    lines = [f"{'corner':<8}{'current':>9}{'V2 model':>11}{'V2 ngspice':>12}{'error':>9}"]
    for row in judged:
        lines.append(f"{row['corner']:<8}{current_text(row['current']):>9}{row['model']:>11.4f}"
                     f"{row['simulated']:>12.4f}{100 * row['error']:>+8.2f}%")
    for row in judged:
        if row["fails"]:
            lines.append(f"stack: FAIL {row['corner']} at {current_text(row['current'])}: "
                         f"V2 error {100 * row['error']:+.2f}% past {100 * limit:g}%")
    lines.append(f"stack: worst error {100 * worst['error']:+.2f}% ({worst['corner']}, "
                 f"{current_text(worst['current'])}), limit {100 * limit:g}% of V2")
    return lines


def check(table, sizing, netlist, run_root, corner_names, currents=CHECK_CURRENTS, workers=None):
    """Model against an ngspice run of the netlisted stack at every corner."""
    if not corner_names:
        raise StackError("no corner to check")
    lower, upper = sizes(sizing)
    lines = device_lines(netlist)
    for corner in corner_names:
        corners.check(corner)

    # Each corner runs in its own folder, so a corner named twice would
    # have two runs writing one folder.
    repeated = sorted({corner for corner in corner_names if corner_names.count(corner) > 1})
    if repeated:
        raise StackError(f"corner {', '.join(repeated)} named more than once")

    workers = tables.worker_count(len(corner_names), workers)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {corner: pool.submit(simulate, corner, lines, Path(run_root) / corner, currents) for corner in corner_names}
        simulated = {corner: job.result() for corner, job in jobs.items()}

    rows = []
    for corner in corner_names:
        for label, current in currents:
            _, model = voltages(table, corner, lower, upper, current)
            rows.append({"corner": corner, "current": current, "model": model, "simulated": simulated[corner][label][1]})
    return compare(rows), simulated
