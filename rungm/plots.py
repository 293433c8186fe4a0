# ------------------------------------------------------------------
# plots.py    plots of the device tables and the stack
# ------------------------------------------------------------------
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rungm import stack, tables

# bias of the gm/ID plots
GM_ID_CORNER = "tt"
GM_ID_VDS    = 0.9
GM_ID_WIDTH  = 1.0


def gm_id(table, device, path):
    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    frame = table.fets[GM_ID_CORNER]
    for length in tables.LENGTHS:
        rows = frame[(frame.device == device) & (frame.sweep == "grid") & (frame.w == GM_ID_WIDTH)
                     & (frame.l == length) & (frame.vsb == 0) & (np.abs(frame.vds - GM_ID_VDS) < 1e-6)]
        rows = rows[rows.id > 0].sort_values("vgs")
        axis.semilogx(rows.id / GM_ID_WIDTH, rows.gm / rows.id, label=f"L = {length:g} um")
    axis.set_xlabel("ID/W (A/um)")
    axis.set_ylabel("gm/ID (1/V)")
    axis.set_title(f"{device}_01v8, {GM_ID_CORNER}, VDS = {GM_ID_VDS:g} V, VSB = 0")
    axis.set_xlim(1e-12, 1e-3)
    axis.set_ylim(0, 40)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def stack_curves(table, lower, upper, simulated, path):
    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    currents = np.logspace(-12, -6, 61)
    for corner, points in simulated.items():
        rows = stack.curve(table, corner, lower, upper, [(f"{current:g}", current) for current in currents])
        line, = axis.semilogx(currents, [row["v2"] for row in rows], label=f"{corner} model")
        values = dict(stack.CURVE_CURRENTS)
        axis.semilogx([values[label] for label in points], [v2 for _, v2 in points.values()], "o",
                      color=line.get_color(), label=f"{corner} ngspice")

        # the lower diode and twice it, as in the paper's figure of the stack
        if corner == GM_ID_CORNER:
            axis.semilogx(currents, [row["v1"] for row in rows], ":", color=line.get_color(), label=f"{corner} V1")
            axis.semilogx(currents, [2 * row["v1"] for row in rows], "--", color=line.get_color(),
                          label=f"{corner} 2 V1")
    axis.set_xlabel("stack current (A)")
    axis.set_ylabel("gate voltage (V)")
    axis.set_title(f"feedback stack, lower {lower[0]:g}/{lower[1]:g}, upper {upper[0]:g}/{upper[1]:g}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize="small", ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def write(table, lower, upper, simulated, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = [gm_id(table, device, folder / f"gm_id_{device}.png") for device in tables.DEVICES]
    written.append(stack_curves(table, lower, upper, simulated, folder / "stack_v2.png"))
    return written
