# ------------------------------------------------------------------
# loopmodel.py    hand model of the receptor loop gain
# ------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from rungm import corners, loop, render, spice

PNP   = "q.xdut.xq1.qsky130_fd_pr__pnp_05v5_{size}"
FET   = "m.xdut.x{name}.msky130_fd_pr__{kind}_01v8"
MIM   = "c.xdut.x{name}.c1"

FREQUENCY = np.logspace(-3, 9, 12 * loop.PER_DECADE + 1)


class ModelError(Exception):
    pass


# ------------------------------------------------------------------
# Photocurrent
# ------------------------------------------------------------------
def check_current(current):
    """Refuses a photocurrent that the model cannot describe.

    With no light the loop gain stays below unity and the base zero sits
    at 0 Hz, so the model has no crossing to give.  The loop bench reads
    that dark loop as its peak gain instead.
    """
    if not math.isfinite(current):
        raise ModelError(f"photocurrent {current:g} A is not a finite number")
    if current < 0:
        raise ModelError(f"photocurrent {current:g} A is negative, and the photodiode only draws current from PHOTO")
    if current == 0:
        raise ModelError("photocurrent 0 A leaves the loop without a crossing or a base zero, "
                         "so the model needs a photocurrent above zero")


# ------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------
def quantities(sizing):
    """ngspice vectors of the operating point, by the name they are printed under."""
    size = sizing["pnp"]["Q1"].split("pnp_05v5_")[-1].lower()
    pnp = PNP.format(size=size)
    wanted = {f"q1_{key}": f"@{pnp}[{key}]" for key in ("ic", "ib", "gm", "gpi", "cpi", "cmu")}
    for name, device in sizing["fet"].items():
        path = FET.format(name=name.lower(), kind=device["type"])
        for key in ("gm", "gds", "cgg", "capbd", "cgdo"):
            wanted[f"{name.lower()}_{key}"] = f"@{path}[{key}]"
    for name, cap in sizing.get("cap", {}).items():
        for index in range(cap["count"]):
            instance = f"{name.lower()}{index}"
            if cap["type"] == "nfet":
                path = FET.format(name=instance, kind="nfet")
                wanted[f"{instance}_cgg"] = f"@{path}[cgg]"
            else:
                wanted[f"{instance}_c"] = f"@{MIM.format(name=instance)}[capacitance]"
    return wanted


def operating_point(cell_text, sizing, corner, current, folder, ibias_na):
    wanted = quantities(sizing)
    lines = [f"* receptor operating point at {current:g} A", corners.header(corner), cell_text,
             ".option gmin=1e-15",
             "VDD    vdd    0      {vdd}",
             f"IBIAS  vdd    ibias  {ibias_na}n",
             f"IPH    photo  0      {current:g}",
             "XDUT   vdd    0      out photo ibias receptor",
             ".control", "op"]
    for name, vector in wanted.items():
        lines.append(f"let {name} = {vector}")
        lines.append(f'echo "{name} = $&{name}"')
    lines += [".endc", ".end"]
    return spice.run("\n".join(lines), folder, list(wanted))


# ------------------------------------------------------------------
# Small-signal model
# ------------------------------------------------------------------
def elements(point, sizing):
    """Conductances and node capacitances of the loop from an operating point."""
    def value(name):
        return abs(point[name])

    caps = sizing.get("cap", {})

    def added(name):
        cap = caps.get(name)
        if cap is None:
            return 0.0
        key = "cgg" if cap["type"] == "nfet" else "c"
        return sum(value(f"{name.lower()}{index}_{key}") for index in range(cap["count"]))

    beta = value("q1_ic") / value("q1_ib")
    return {
        "beta":        beta,
        "r_e":         1.0 / (value("q1_gm") + value("q1_gpi")),
        "c_base":      value("q1_cmu") + added("CB"),
        "c_emitter":   value("q1_cpi") + value("md1_cgg") + value("mpe_capbd") + value("mpe_cgdo"),
        "g_emitter":   value("mpe_gds"),
        "gm_mirror":   value("mpe_gm"),
        "c_feedthrough": value("mpe_cgdo"),
        "gm_pair":     value("md1_gm"),
        "gm_load":     value("ml1_gm"),
        "c_node":      value("ml1_cgg") + value("ml2_cgg") + value("ml1_capbd") + value("md1_capbd"),
        "g_gate":      value("md2_gds") + value("ml2_gds"),
        "c_gate":      (value("mpe_cgg") + value("mpa_cgg") + value("ml2_capbd") + value("md2_capbd")
                        + added("CG")),
    }


def loop_gain(frequency, element):
    """gm of MPE into the emitter, the gain stage with its mirror doublet, into g.

    MPE's gate-drain overlap feeds g forward onto the emitter against its
    gm, a right-half-plane zero that matters at 10 pA.
    The emitter is r_e in series with (beta + 1) times the base
    capacitance, which keeps the base zero at Iph / (UT C_base), in
    parallel with the emitter node's own capacitance and MPE's output
    conductance.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = element["r_e"] + 1.0 / (s * (element["beta"] + 1) * element["c_base"])
    emitter = 1.0 / (1.0 / series + s * element["c_emitter"] + element["g_emitter"])
    mirror_pole = element["gm_load"] / element["c_node"]
    stage = element["gm_pair"] * (1 + s / (2 * mirror_pole)) / (1 + s / mirror_pole)
    gate = 1.0 / (element["g_gate"] + s * element["c_gate"])
    mirror = element["gm_mirror"] - s * element["c_feedthrough"]
    return mirror * emitter * stage * gate


def predict(cell_text, sizing, corner, current, folder, ibias_na):
    check_current(current)
    point = operating_point(cell_text, sizing, corner, current, folder, ibias_na)
    element = elements(point, sizing)
    figure = loop.margin(FREQUENCY, loop_gain(FREQUENCY, element))
    thermal = loop.BOLTZMANN_OVER_Q * (corners.temperature(corner) + 273.15)
    base_zero_hz = current / (thermal * element["c_base"]) / (2 * math.pi)
    return element, figure, base_zero_hz


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rungm.loopmodel")
    parser.add_argument("--cell", default="build/cells/receptor.spice")
    parser.add_argument("--sizing", default="sizing/receptor.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default="build/loopmodel")
    parser.add_argument("currents", nargs="*", type=float, default=[1e-12, 1e-9, 1e-7])
    arguments = parser.parse_args(argv)
    try:
        for current in arguments.currents:
            check_current(current)
        sizing = render.load_sizing(arguments.sizing)
        cell_text = Path(arguments.cell).read_text()
        for current in arguments.currents:
            folder = Path(arguments.dir) / f"{arguments.corner}_{current:g}"
            element, figure, zero = predict(cell_text, sizing, arguments.corner, current, folder, sizing["ibias_na"])
            print(f"{arguments.corner} {current:g} A: ugf {figure['ugf_hz']:.4g} Hz, pm {figure['pm_deg']:.1f} deg, "
                  f"base zero {zero:.4g} Hz, " + ", ".join(f"{key} {value:.4g}" for key, value in element.items()))
    except (ModelError, loop.LoopError, spice.SpiceError, corners.CornerError, render.SizingError, OSError) as error:
        print(f"loopmodel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
