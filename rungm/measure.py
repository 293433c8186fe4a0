# ------------------------------------------------------------------
# measure.py    figures from bench data files
# ------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

# transfer grid: three points a decade from 10 pA to 10 nA
TRANSFER_START      = 1e-11
TRANSFER_POINTS     = 10
TRANSFER_PER_DECADE = 3
GRID_TOLERANCE      = 1e-3


class MeasureError(Exception):
    pass


def read_columns(path, columns):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: data file not found") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} numbers, got '{line}'")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite in '{line}'")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return np.array(rows)


def transfer_grid():
    return TRANSFER_START * 10.0 ** (np.arange(TRANSFER_POINTS) / TRANSFER_PER_DECADE)


def check_grid(path, currents):
    grid = transfer_grid()
    if len(currents) != len(grid):
        raise MeasureError(f"{path}: {len(currents)} points, expected {len(grid)} from 10 pA to 10 nA")
    for expected, current in zip(grid, currents):
        if abs(current / expected - 1.0) > GRID_TOLERANCE:
            raise MeasureError(f"{path}: point at {current:g} A, expected {expected:g} A")


def line_fit(currents, voltages):
    """Least-squares line of voltage against log10(current), in mV/decade and mV."""
    decades = np.log10(currents)
    slope, intercept = np.polyfit(decades, voltages, 1)
    residuals = voltages - (slope * decades + intercept)
    return 1e3 * slope, 1e3 * float(np.max(np.abs(residuals)))


def transfer(path):
    data = read_columns(path, 2)
    currents, voltages = data[:, 0], data[:, 1]
    check_grid(path, currents)
    slope, conformity = line_fit(currents, voltages)
    return {"slope_mv_dec": slope, "conformity_mv": conformity}


def default_path(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return Path(folder) / f"{name}.dat"


MEASURES = {"transfer": transfer}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in MEASURES or len(argv) > 2:
        print(f"usage: python3 -m rungm.measure {{{','.join(MEASURES)}}} [FILE]", file=sys.stderr)
        return 2
    name = argv[0]
    path = Path(argv[1]) if len(argv) == 2 else default_path(name)
    try:
        figures = MEASURES[name](path)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
