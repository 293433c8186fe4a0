# ------------------------------------------------------------------
# startup.py    receptor power-up at 1 pA and in the dark
# ------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from rungm import corners, loop, measure, spice

# timed power-up
PHOTOCURRENT       = 1e-12
DEADLINE_CONSTANTS = 6

# The dark record is read at DARK_TIME and at half of it.  By then the
# power-up has settled at every corner, and even at ff_hot, where
# collector-base leakage sets a floor under the emitter current, the
# current still about halves between the two reads.
DARK_TIME          = 5e-3

# run files
BASE_DATA          = "startup_base.dat"
LIGHT_DATA         = "startup_1p.dat"
DARK_DATA          = "startup_dark.dat"

# records as the deck writes them
EMITTER            = "i(v.xdut.vsense)"
SUPPLY             = "v(vdd)"
LIGHT_COLUMNS      = ("time", EMITTER, SUPPLY)
DARK_COLUMNS       = ("time", EMITTER, "v(xdut.e)", "v(xdut.vref)", "v(xdut.g)", SUPPLY)


class StartupError(Exception):
    pass


# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------
def read_record(path, columns):
    """Columns of a wrdata file, by name, after a check of its header."""
    try:
        data = measure.read_columns(path, len(columns), header=columns)
    except measure.MeasureError as error:
        raise StartupError(str(error)) from None
    if len(data) < 2:
        raise StartupError(f"{path}: fewer than two time points")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise StartupError(f"{path}: times do not rise")
    return {name: data[:, index] for index, name in enumerate(columns)}


def value_at(record, name, time, path):
    times = record["time"]
    if not times[0] <= time <= times[-1]:
        raise StartupError(f"{path}: {time:g} s lies outside the run, {times[0]:g} to {times[-1]:g} s")
    return float(np.interp(time, times, record[name]))


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def thermal_voltage(temperature):
    return loop.BOLTZMANN_OVER_Q * (temperature + 273.15)


def deadline(capacitance, temperature, photocurrent=PHOTOCURRENT):
    """Time by which the emitter current must have settled, in s."""
    return DEADLINE_CONSTANTS * capacitance * thermal_voltage(temperature) / photocurrent


def start_error(record, emitter_dc, time, path):
    """Distance of the emitter current at time from its operating point, in percent."""
    if not emitter_dc > 0:
        raise StartupError(f"emitter current at the operating point is {emitter_dc:g} A, not positive")

    # The emitter of a biased receptor carries the base current, which is
    # the photocurrent, and the collector current on top.  Less than that
    # is an operating point in the zero-current state, with no reference.
    if emitter_dc < PHOTOCURRENT:
        raise StartupError(f"emitter current at the operating point is {emitter_dc:g} A, below the "
                           f"photocurrent of {PHOTOCURRENT:g} A, so the receptor is not biased")
    return 100 * abs(value_at(record, EMITTER, time, path) / emitter_dc - 1)


def dark_figures(record, time, path):
    emitter = value_at(record, "v(xdut.e)", time, path)
    reference = value_at(record, "v(xdut.vref)", time, path)
    gate = value_at(record, "v(xdut.g)", time, path)
    supply = value_at(record, SUPPLY, time, path)
    late = value_at(record, EMITTER, time, path)
    early = value_at(record, EMITTER, time / 2, path)

    # An emitter current that is not positive at either read belongs to
    # the zero-current state, not to a live loop, so the ratio reads 1
    # and misses the fall row.  A late current of zero would otherwise
    # read 0 and pass it.
    ratio = late / early if late > 0 and early > 0 else 1.0
    return {
        "dark_e_offset_mv": 1000 * abs(emitter - reference),
        "dark_g_room_mv": 1000 * (supply - gate),
        "dark_ie_ratio": ratio,
    }


def figures(folder, temperature, emitter_dc):
    folder = Path(folder)
    try:
        capacitance = loop.base_capacitance(folder / BASE_DATA)
    except loop.LoopError as error:
        raise StartupError(str(error)) from None
    time = deadline(capacitance, temperature)
    light = read_record(folder / LIGHT_DATA, LIGHT_COLUMNS)
    result = {
        "start_error_1p_pct": start_error(light, emitter_dc, time, folder / LIGHT_DATA),
        "start_deadline_1p_ms": 1000 * time,
        "start_cb_pf": 1e12 * capacitance,
    }
    result.update(dark_figures(read_record(folder / DARK_DATA, DARK_COLUMNS), DARK_TIME, folder / DARK_DATA))
    return result


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
def deck(template, header_path, netlist_path, temperature):
    """Deck text with the models, the netlist and the run's constants at the cell include."""
    lines = template.splitlines()
    include = [i for i, line in enumerate(lines) if re.match(r"\.include\s+\S*receptor\.spice\s*$", line.strip())]
    if len(include) != 1:
        raise StartupError("startup deck must include the receptor netlist once")
    lines[include[0]:include[0] + 1] = [
        f".include {header_path}",
        f".include {netlist_path}",
        f".csparam thermal      = {thermal_voltage(temperature):.6e}",
        f".csparam photocurrent = {PHOTOCURRENT:g}",
        f".csparam dark_time    = {DARK_TIME:g}",
    ]
    text = "\n".join(lines) + "\n"
    for name in (BASE_DATA, LIGHT_DATA, DARK_DATA):
        if name not in text:
            raise StartupError(f"startup deck writes no {name}")
    return text


def run(template_path, header_path, netlist_path, folder, temperature):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        sensed_path = loop.write_sensed(netlist_path, folder)
    except loop.LoopError as error:
        raise StartupError(str(error)) from None

    try:
        template = Path(template_path).read_text()
    except FileNotFoundError:
        raise StartupError(f"{template_path}: startup deck not found; run rungm netlist") from None
    for name in (BASE_DATA, LIGHT_DATA, DARK_DATA):
        (folder / name).unlink(missing_ok=True)
    text = deck(template, Path(header_path).resolve(), sensed_path.resolve(), temperature)
    try:
        printed = spice.run(text, folder, ["ie_dc"])
    except spice.SpiceError as error:
        raise StartupError(str(error)) from None
    return figures(folder, temperature, printed["ie_dc"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rungm.startup")
    parser.add_argument("--deck", default="build/benches/startup.sp", help="rendered startup deck")
    loop.add_run_options(parser)
    arguments = parser.parse_args(argv)

    try:
        netlist_path, header_path, folder, temperature = loop.run_environment(arguments)
        result = run(arguments.deck, header_path, netlist_path, folder, temperature)
    except (StartupError, loop.LoopError, corners.CornerError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
