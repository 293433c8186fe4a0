# ------------------------------------------------------------------
# measure.py    figures from bench data files
# ------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from rungm.loop import PHASE_STEP, LoopError, margin

# transfer grid: three points a decade from 10 pA to 10 nA
TRANSFER_START      = 1e-11
TRANSFER_POINTS     = 10
TRANSFER_PER_DECADE = 3
GRID_TOLERANCE      = 1e-3

# kick runs: late window of OUT
WINDOW_SLACK        = 0.002
MINIMUM_POINTS      = 400
WRDATA_HEADER       = ("time", "v(out)")

# open-loop AC run of the OTA, as wrdata writes it with wr_vecnames
OPENLOOP_HEADER     = ("frequency", "v(outp)", "v(outp)", "v(outn)", "v(outn)")

# largest phase at the lowest point, degrees either side of 0
SENSE_PHASE         = 45.0

# comment lines of a data file
COMMENT_MARKS       = ("*", "#")

# settling fits: log grids of tau and of the dark age, in window lengths
TAU_LOWEST          = 0.02
TAU_HIGHEST         = 1e4
AGE_LOWEST          = 0.02
AGE_HIGHEST         = 1e4
GRID_PER_DECADE     = 20


class MeasureError(Exception):
    pass


def read_columns(path, columns, header=None):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: data file not found") from None
    filled = [(number, line) for number, line in enumerate(lines, 1)
              if line.strip() and not line.lstrip().startswith(COMMENT_MARKS)]
    if header is not None and filled:
        number, line = filled.pop(0)
        if line.split() != list(header):
            raise MeasureError(f"{path}:{number}: expected the header '{' '.join(header)}', got '{line.strip()}'")
    rows = []
    for number, line in filled:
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


def read_run(path):
    data = read_columns(path, 2, WRDATA_HEADER)
    times, volts = data[:, 0], data[:, 1]
    falls = np.flatnonzero(np.diff(times) <= 0)
    if falls.size:
        raise MeasureError(f"{path}: time does not rise after {times[falls[0]]:g} s")
    return times, volts


def late_window(path, start, stop):
    if not 0 <= start < stop:
        raise MeasureError(f"{path}: window {start:g} to {stop:g} s is empty")
    times, volts = read_run(path)

    # ngspice keeps its first point up to one step after the tran start
    slack = WINDOW_SLACK * (stop - start)
    if times[0] > start + slack or times[-1] < stop - slack:
        raise MeasureError(f"{path}: data from {times[0]:.6g} to {times[-1]:.6g} s, the window is {start:.6g} to {stop:.6g} s")
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < MINIMUM_POINTS:
        raise MeasureError(f"{path}: {np.count_nonzero(inside)} points in the window, fewer than {MINIMUM_POINTS}")
    return times[inside], volts[inside]


def least_spread(volts, column):
    """Residual of a + b * column that leaves the least peak-to-peak."""
    basis = np.column_stack([np.ones_like(column), column])
    residual = volts - basis @ np.linalg.lstsq(basis, volts, rcond=None)[0]

    # Search b around the least-squares one: no better b lies further off
    # than twice the least-squares spread over the column's spread.
    span = 2.0 * np.ptp(residual) / np.ptp(column)
    if span == 0.0:
        return residual
    refined = minimize_scalar(
        lambda shift: np.ptp(residual - shift * column),
        bounds=(-span, span), method="bounded", options={"xatol": 1e-6 * span},
    )
    better = residual - refined.x * column
    return better if np.ptp(better) < np.ptp(residual) else residual


def settling_residual(times, volts, shape, lowest, highest):
    """Residual of the settling curve a + b * shape(times, p) that leaves the least peak-to-peak.

    The parameter p is scanned from lowest to highest window lengths.
    """
    length = times[-1] - times[0]
    lowest, highest = lowest * length, highest * length

    # Least squares alone tilts the curve to take up the part period of a
    # ring at the window's end and reads several percent high, so each p
    # keeps the a and b that leave the least peak-to-peak.
    def residual(log_parameter):
        column = shape(times, 10.0 ** log_parameter)
        return least_spread(volts, (column - np.mean(column)) / np.std(column))

    def spread(log_parameter):
        return float(np.ptp(residual(log_parameter)))

    # coarse grid, then a bounded search between the best point's neighbours
    decades = math.log10(highest / lowest)
    grid = math.log10(lowest) + np.linspace(0.0, decades, round(decades * GRID_PER_DECADE) + 1)
    spreads = [spread(point) for point in grid]
    best = int(np.argmin(spreads))
    bounds = (grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)])
    refined = minimize_scalar(spread, bounds=bounds, method="bounded", options={"xatol": 1e-4})
    chosen = refined.x if refined.fun < spreads[best] else grid[best]
    return residual(chosen)


def exponential(times, tau):
    return np.exp(-(times - times[0]) / tau)


def logarithm(times, age):
    return -np.log(times - times[0] + age)


def ring(path, start, stop, shape):
    """Peak-to-peak in mV of what the settling curve leaves of OUT in the window."""
    times, volts = late_window(path, start, stop)
    lowest, highest = (AGE_LOWEST, AGE_HIGHEST) if shape is logarithm else (TAU_LOWEST, TAU_HIGHEST)
    residual = settling_residual(times, volts, shape, lowest, highest)
    spread = 1e3 * float(np.ptp(residual))
    if not math.isfinite(spread):
        raise MeasureError(f"{path}: the settling fit is not finite")
    return spread


def rings(folder, windows):
    """Ring of every kick run and the largest of them, by run name.

    Held photocurrent settles as an exponential, the dark run as
    a - b ln(t + c).
    """
    folder = Path(folder)
    result = {}
    for name, (start, stop) in windows.items():
        shape = logarithm if name == "dark" else exponential
        result[f"ring_{name}_mv"] = ring(folder / f"kick_{name}.dat", start, stop, shape)
    if not result:
        raise MeasureError(f"{folder}: no kick runs")
    return {"ring_mv": max(result.values()), **result}


def overshoot(path, step_time):
    """Overshoot of OUT in percent of its step, for a step at step_time.

    The settled level is the mean of the last tenth of the run.
    """
    times, volts = read_run(path)
    before = times < step_time
    after = times > step_time
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < MINIMUM_POINTS:
        raise MeasureError(f"{path}: too few points before or after the step at {step_time:g} s")
    initial = volts[before][-1]
    tail = times >= times[-1] - 0.1 * (times[-1] - step_time)
    final = float(np.mean(volts[tail]))
    step = final - initial
    if step == 0:
        raise MeasureError(f"{path}: OUT did not move with the step")
    extreme = np.max(volts[after]) if step > 0 else np.min(volts[after])
    return 100.0 * (extreme - final) / step


def read_openloop(path):
    """Frequency and differential gain v(outp) - v(outn) of the open-loop run."""
    data = read_columns(path, 5, OPENLOOP_HEADER)
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two frequency points")
    frequency = data[:, 0]
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: first frequency {frequency[0]:g} Hz is not positive")
    falls = np.flatnonzero(np.diff(frequency) <= 0)
    if falls.size:
        raise MeasureError(f"{path}: frequency does not rise after {frequency[falls[0]]:g} Hz")
    gain = (data[:, 1] + 1j * data[:, 2]) - (data[:, 3] + 1j * data[:, 4])
    return frequency, gain


def openloop(path):
    """DC gain, unity-gain bandwidth and phase margin of the OTA's differential gain."""
    frequency, gain = read_openloop(path)
    magnitude = np.abs(gain)
    zero = np.flatnonzero(magnitude == 0)
    if zero.size:
        raise MeasureError(f"{path}: the amplifier's gain is zero at {frequency[zero[0]]:g} Hz")

    # A swapped input or output pair reads near 180 degrees at the lowest
    # point and would put the margin 180 degrees off, so it is refused.
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= SENSE_PHASE:
        raise MeasureError(f"{path}: the amplifier's phase is {phase[0]:+.1f} degrees at {frequency[0]:g} Hz, "
                           f"not within {SENSE_PHASE:.0f} of 0, so its differential sense is inverted "
                           "or the sweep does not start in its flat band")
    if magnitude[0] <= 1:
        raise MeasureError(f"{path}: the amplifier's gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, "
                           "not above unity")
    if magnitude[-1] > 1:
        raise MeasureError(f"{path}: the amplifier's gain is still {magnitude[-1]:.3g} at the last point, "
                           f"{frequency[-1]:g} Hz, so it does not cross unity inside the sweep")

    # phase steps up to the last crossing
    above = magnitude > 1
    last = np.flatnonzero(above[:-1] & ~above[1:])[-1]
    steps = np.abs(np.diff(phase[:last + 2]))
    if np.any(steps > PHASE_STEP):
        worst = int(np.argmax(steps))
        raise MeasureError(f"{path}: the amplifier's phase moves {steps[worst]:.0f} degrees between "
                           f"{frequency[worst]:g} and {frequency[worst + 1]:g} Hz, too coarse a sweep "
                           "to follow it")

    # margin() words its refusals for the receptor's loop, so each one an
    # amplifier can meet is made above in its own terms.  A phase lead past
    # 0 degrees at the crossing is left to it, and any other refusal is
    # passed on as it stands.
    try:
        figure = margin(frequency, gain)
    except LoopError as error:
        if "not minimum-phase" in str(error):
            raise MeasureError(f"{path}: the amplifier's phase leads past 0 degrees at its unity-gain crossing, "
                               "so no phase margin is read") from None
        raise MeasureError(f"{path}: {error}") from None
    return {
        "gain_db":  float(figure["dc_db"]),
        "ugbw_mhz": float(1e-6 * figure["ugf_hz"]),
        "pm_deg":   float(figure["pm_deg"]),
    }


MEASURES = {"transfer": transfer, "openloop": openloop}


def default_path(name):
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.dat"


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
