# ------------------------------------------------------------------
# verify.py    predictions against own ngspice runs
# ------------------------------------------------------------------
import json
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from rungm import corners, measure, spice

# predicted figure, simulated figure, how they are compared
OTA_FIGURES = (
    ("dc_gain_db",  "gain_db",     "dB"),
    ("ugbw_mhz",    "ugbw_mhz",    "ratio"),
    ("i_active_ua", "i_active_ua", "ratio"),
)

# A gain in dB is compared as the ratio of the linear gains.
AGREEMENT = 0.2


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


def simulate_ota(build, corner):
    """Gain, unity-gain frequency and active current of the schematic at one corner."""
    cell = (build / "cells" / "ota.spice").read_text()
    header = corners.header(corner)
    folder = build / "verify" / "ota" / corner
    figures = {}

    openloop = spice.schematic_deck((build / "benches" / "openloop.sp").read_text(), cell, header)
    spice.run(openloop, folder / "openloop", names=["gain_lowest_db"])
    try:
        figures.update(measure.openloop(folder / "openloop" / "openloop.dat"))
    except measure.MeasureError as error:
        raise VerifyError(f"openloop at {corner}: {error}") from None

    supply = spice.schematic_deck((build / "benches" / "supply.sp").read_text(), cell, header)
    figures.update(spice.run(supply, folder / "supply", names=["i_active_ua", "i_off_na"]))
    return figures


def difference(kind, predicted, simulated):
    """Relative difference; for dB figures, of the linear values."""
    if kind == "dB":
        return 10 ** ((predicted - simulated) / 20) - 1
    return predicted / simulated - 1


def compare(predicted, simulated):
    """Rows of corner, figure, predicted, simulated and difference, and whether all agree."""
    rows = []
    for corner in predicted:
        for name, bench_name, kind in OTA_FIGURES:
            value = simulated[corner][bench_name]
            if kind == "ratio" and value <= 0:
                raise VerifyError(f"{bench_name} at {corner} is {value:g}, not positive")
            share = difference(kind, predicted[corner][name], value)
            rows.append((corner, name, predicted[corner][name], value, share, abs(share) <= AGREEMENT))
    return rows, all(row[-1] for row in rows)


def ota(root, build, corner_names, workers=2):
    predicted = read_predictions(build / "sizing" / "ota.json", corner_names)
    for name in ("cells/ota.spice", "benches/openloop.sp", "benches/supply.sp"):
        if not (build / name).is_file():
            raise VerifyError(f"{build / name}: not rendered; run 'rungm netlist' first")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = {corner: pool.submit(simulate_ota, build, corner) for corner in corner_names}
        simulated = {corner: job.result() for corner, job in jobs.items()}
    rows, agreed = compare(predicted, simulated)

    print(f"{'corner':<8}{'figure':<13}{'predicted':>11}{'simulated':>11}{'difference':>12}")
    for corner, name, value, measured, share, within in rows:
        mark = "" if within else "  over 20%"
        print(f"{corner:<8}{name:<13}{value:>11.4g}{measured:>11.4g}{100 * share:>11.1f}%{mark}")
    print(f"verify ota: {'PASS' if agreed else 'FAIL'}")
    return agreed
