# ------------------------------------------------------------------
# verify.py    predictions against own ngspice runs
# ------------------------------------------------------------------
import json
import math
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from rungm import corners, measure, render, spice, tables

# predicted figure, simulated figure, how they are compared
OTA_FIGURES = (
    ("dc_gain_db",  "gain_db",     "dB"),
    ("ugbw_mhz",    "ugbw_mhz",    "ratio"),
    ("i_active_ua", "i_active_ua", "ratio"),
    ("gm_us",       "gm_input_us", "ratio"),
    ("swing_v",     "swing_v",     "swing"),
)

# Least and greatest difference that agrees, by kind.  A gain in dB is
# compared as the ratio of the linear gains.
#
# The predicted swing is the saturation edge of the cascodes, the
# simulated one the point where the gain has fallen by 6 dB.  The gain
# falls before that edge, so the prediction reads high, by 9 to 15% on
# this design.  The band from 10% low to 30% high still refuses a
# factor of 2 either way and a prediction taken from the other output
# limit (47 to 49% high).
AGREEMENT = {
    "dB":    (-0.2, 0.2),
    "ratio": (-0.2, 0.2),
    "swing": (-0.1, 0.3),
}

# swing run, as wrdata writes it with wr_vecnames
SWING_HEADER    = ("input", "v(outp)", "v(outn)")

# Least steps from balance to each 6 dB point, and least reach of the
# sweep past balance on each side, in inputs of that side's 6 dB point.
# The swing bench is drawn to sweep more than ten times that input at
# every corner, and a run that reaches less is refused.  A run of fewer
# points than SWING_POINTS cannot meet both.
SWING_STEPS     = 50
SWING_REACH     = 10
SWING_POINTS    = 2 * SWING_REACH * SWING_STEPS + 1

# the 6 dB point, taken as half the gain at balance
SWING_GAIN_DROP = 0.5


class VerifyError(Exception):
    pass


def read_predictions(path, corner_names):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise VerifyError(f"{path}: no predictions; run 'rungm size ota' first") from None
    except json.JSONDecodeError as error:
        raise VerifyError(f"{path}: unreadable predictions ({error})") from None
    predictions = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(predictions, dict):
        raise VerifyError(f"{path}: no 'corners' table of predictions")
    result = {}
    for corner in corner_names:
        entry = predictions.get(corner)
        if not isinstance(entry, dict):
            raise VerifyError(f"{path}: no predictions at {corner}")
        figures = {}
        for name, _, _ in OTA_FIGURES:
            value = entry.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise VerifyError(f"{path}: {name} at {corner} is {value!r}, not a number")
            figures[name] = float(value)
        result[corner] = figures
    return result


def excursion(path, vid, vod, gain, indices, threshold, direction):
    """|vod| / 2 and vid where the gain, taken in the order of indices, first falls below threshold."""
    previous = None
    for count, index in enumerate(indices):
        if gain[index] < threshold:
            break
        previous = index
    else:
        raise VerifyError(f"{path}: the gain never falls 6 dB below its value at balance towards {direction} vod, "
                          "so the sweep is too narrow")
    if count < SWING_STEPS:
        raise VerifyError(f"{path}: {count} steps from balance to the 6 dB point towards {direction} vod, "
                          f"fewer than {SWING_STEPS}")

    # between the last step above the threshold and the first below it
    share = (gain[previous] - threshold) / (gain[previous] - gain[index])
    edge_vod = vod[previous] + share * (vod[index] - vod[previous])
    edge_vid = vid[previous] + share * (vid[index] - vid[previous])
    return float(abs(edge_vod)) / 2, float(edge_vid)


def check_reach(path, reach, edge, direction):
    """The sweep must run SWING_REACH times the 6 dB point's input past balance."""
    if reach < SWING_REACH * edge:
        raise VerifyError(f"{path}: the sweep reaches {1e3 * reach:.4g} mV past balance towards {direction} vod, "
                          f"{reach / edge:.3g} times the {1e3 * edge:.4g} mV of the 6 dB point, "
                          f"fewer than {SWING_REACH}")


def swing(path):
    """Swing per side from the DC sweep of the differential input, at the 6 dB loss of gain."""
    path = Path(path)
    try:
        data = measure.read_columns(path, 3, SWING_HEADER)
    except measure.MeasureError as error:
        raise VerifyError(str(error)) from None
    if len(data) < SWING_POINTS:
        raise VerifyError(f"{path}: {len(data)} points, fewer than {SWING_POINTS}")
    vid = data[:, 0]
    vod = data[:, 1] - data[:, 2]
    falls = np.flatnonzero(np.diff(vid) <= 0)
    if falls.size:
        raise VerifyError(f"{path}: the input does not rise after {vid[falls[0]]:g} V")

    # incremental gain, and vod, at the middle of each step
    gain = np.diff(vod) / np.diff(vid)
    middle_vid = (vid[1:] + vid[:-1]) / 2
    middle_vod = (vod[1:] + vod[:-1]) / 2

    # balance: the one crossing of vod through 0
    crossings = np.flatnonzero(np.sign(vod[:-1]) * np.sign(vod[1:]) <= 0)
    if crossings.size == 0:
        raise VerifyError(f"{path}: vod runs from {vod[0]:g} to {vod[-1]:g} V and never crosses 0")
    if crossings.size > 1 and not np.all(np.diff(crossings) == 1):
        raise VerifyError(f"{path}: vod crosses 0 at {vid[crossings[0]]:g} V and again at "
                          f"{vid[crossings[-1]]:g} V")
    first = crossings[0]
    if vod[first + 1] == vod[first]:
        balance = vid[first]
    else:
        balance = vid[first] - vod[first] * (vid[first + 1] - vid[first]) / (vod[first + 1] - vod[first])
    gain_balance = float(np.interp(balance, middle_vid, gain))
    if not gain_balance > 0:
        raise VerifyError(f"{path}: the gain at balance is {gain_balance:g}, not positive")

    # outward from balance on each side
    threshold = SWING_GAIN_DROP * gain_balance
    upper = int(np.searchsorted(middle_vid, balance))
    positive, positive_vid = excursion(path, middle_vid, middle_vod, gain, range(upper, len(gain)), threshold,
                                       "positive")
    negative, negative_vid = excursion(path, middle_vid, middle_vod, gain, range(upper - 1, -1, -1), threshold,
                                       "negative")

    # sweep past each 6 dB point
    input_positive = positive_vid - balance
    input_negative = balance - negative_vid
    check_reach(path, vid[-1] - balance, input_positive, "positive")
    check_reach(path, balance - vid[0], input_negative, "negative")
    return {
        "swing_v":          min(positive, negative),
        "swing_positive_v": positive,
        "swing_negative_v": negative,
        "input_positive_v": float(input_positive),
        "input_negative_v": float(input_negative),
        "gain_balance":     gain_balance,
        "offset_v":         float(balance),
    }


# benches of the schematic runs
OTA_BENCHES = ("openloop", "supply", "swing")


def render_ota(root, folder):
    """The OTA cell and the benches of verify, rendered from sizing/ota.toml as rungm netlist renders them."""
    context = dict(render.OTA_BENCH, ota=render.load_ota_sizing(Path(root) / "sizing" / "ota.toml"))
    written = [render.render("cells/ota.spice.j2", folder / "cells" / "ota.spice", root, **context)]
    for bench in OTA_BENCHES:
        written.append(render.render(f"benches/{bench}.sp.j2", folder / "benches" / f"{bench}.sp", root, **context))
    return written


def simulate_ota(folder, corner):
    """Gain, unity-gain frequency, active current, input gm and swing of the schematic at one corner."""
    netlist = folder / "netlist"
    cell = (netlist / "cells" / "ota.spice").read_text()
    benches = {bench: (netlist / "benches" / f"{bench}.sp").read_text() for bench in OTA_BENCHES}
    header = corners.header(corner)
    runs = folder / corner
    figures = {}

    # Data files left by an earlier run must not pass for this one.
    shutil.rmtree(runs, ignore_errors=True)

    openloop = spice.schematic_deck(benches["openloop"], cell, header)
    spice.run(openloop, runs / "openloop", names=["gain_lowest_db"])
    try:
        figures.update(measure.openloop(runs / "openloop" / "openloop.dat"))
    except measure.MeasureError as error:
        raise VerifyError(f"openloop at {corner}: {error}") from None

    supply = spice.schematic_deck(benches["supply"], cell, header)
    figures.update(spice.run(supply, runs / "supply", names=["i_active_ua", "i_off_na"]))

    swing_deck = spice.schematic_deck(benches["swing"], cell, header)
    figures.update(spice.run(swing_deck, runs / "swing", names=["gm_input_us"]))
    try:
        found = swing(runs / "swing" / "swing.dat")
    except VerifyError as error:
        raise VerifyError(f"swing at {corner}: {error}") from None
    figures["swing_v"] = found["swing_v"]
    return figures


def difference(kind, predicted, simulated):
    """Relative difference; for dB figures, of the linear values."""
    if kind == "dB":
        return 10 ** ((predicted - simulated) / 20) - 1
    return predicted / simulated - 1


def agrees(kind, share):
    least, greatest = AGREEMENT[kind]
    return least <= share <= greatest


def compare(predicted, simulated):
    """Rows of corner, figure, predicted, simulated and difference, and whether all agree."""
    rows = []
    for corner in predicted:
        for name, bench_name, kind in OTA_FIGURES:
            value = simulated[corner][bench_name]
            if kind != "dB" and value <= 0:
                raise VerifyError(f"{bench_name} at {corner} is {value:g}, not positive")
            share = difference(kind, predicted[corner][name], value)
            rows.append((corner, name, predicted[corner][name], value, share, agrees(kind, share)))
    return rows, all(row[-1] for row in rows)


def check_predictions_age(predictions, sizing):
    """Predictions written before the sizing was last changed are of another sizing."""
    if Path(predictions).stat().st_mtime_ns < Path(sizing).stat().st_mtime_ns:
        raise VerifyError(f"{predictions}: predictions older than {sizing}; run 'rungm size ota'")


def ota(root, build, corner_names, workers=None):
    # The schematic is rendered here rather than read from build/cells,
    # so that a netlist left from an earlier sizing is never simulated.
    folder = build / "verify" / "ota"
    render_ota(root, folder / "netlist")

    predictions = build / "sizing" / "ota.json"
    predicted = read_predictions(predictions, corner_names)
    check_predictions_age(predictions, Path(root) / "sizing" / "ota.toml")
    with ProcessPoolExecutor(max_workers=tables.worker_count(len(corner_names), workers)) as pool:
        jobs = {corner: pool.submit(simulate_ota, folder, corner) for corner in corner_names}
        simulated = {corner: job.result() for corner, job in jobs.items()}
    rows, agreed = compare(predicted, simulated)

    print(f"{'corner':<8}{'figure':<13}{'predicted':>11}{'simulated':>11}{'difference':>12}")
    kinds = {name: kind for name, _, kind in OTA_FIGURES}
    for corner, name, value, measured, share, within in rows:
        least, greatest = AGREEMENT[kinds[name]]
        mark = "" if within else f"  outside {100 * least:+.0f} to {100 * greatest:+.0f}%"
        print(f"{corner:<8}{name:<13}{value:>11.4g}{measured:>11.4g}{100 * share:>11.1f}%{mark}")
    print(f"verify ota: {'PASS' if agreed else 'FAIL'}")
    return agreed
