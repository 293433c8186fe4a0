# ------------------------------------------------------------------
# kick.py    receptor ring after charge kicks, dark to 100 nA
# ------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from rungm import corners, loop, measure, spice

# kicks, steps and the dark step all start here
KICK_TIME        = 20e-6

# ring window of each run, in periods of its condition's crossing
WAIT_PERIODS     = 10
READ_PERIODS     = 5
STEPS_PER_PERIOD = 100

# The dark run ends where the emitter current comes within this factor
# of its value with no photocurrent, or at DARK_LIMIT.  At 27 C the
# kit's leakage leaves femtoamperes, so only the limit ends it there.
FLOOR_FACTOR     = 2
DARK_LIMIT       = 10.0

# photocurrent steps of a tenth, for the overshoot
STEP_CONDITIONS  = ("1p", "100n")

# Recovery from 1 nA to dark: IDARK steps at KICK_TIME, and OUT is
# read before the step and timed to its first fall below that level.
RECOVERY_DATA    = "kick_recovery.dat"
RECOVERY_READ    = 19e-6
RECOVERY_FALL    = 0.1

# Buffer case: 1 fC onto OUT at BUFFER_KICK, its peak up to
# BUFFER_PEAK_STOP, and what is left after the readout settling window.
BUFFER_CASES     = ("dim", "bright")
BUFFER_BEFORE    = 0.99e-6
BUFFER_KICK      = 1e-6
BUFFER_PEAK_STOP = 1.1e-6
BUFFER_SETTLE    = 1.5e-6

TIMES_FILE       = "kick_times.spice"
SOURCES          = ("photo", "out")

# figures that the deck prints itself
PRINTED          = ("dark_floor_pa", "dark_end_s", "window_dark_start", "window_dark_stop", "dark_last_s",
                    "dark_ie_end_pa")

# A kick of charge onto OUT lifts it, and OUT falls only after the
# dark step, so these read above zero on a sound run.
POSITIVE         = ("recovery_1n_us", "kick_dim_mv", "kick_bright_mv")


class KickError(Exception):
    pass


# ------------------------------------------------------------------
# Run times
# ------------------------------------------------------------------
def crossings(figures):
    """Crossing frequency of every light condition from the loop figures.

    With no photocurrent and a loop gain below unity there is no
    crossing, so that run takes the slowest crossing of the others.
    """
    found = {}
    for suffix, _ in loop.CONDITIONS:
        name = f"ugf_{suffix}_hz"
        if name in figures:
            found[suffix] = figures[name]
        elif suffix != loop.DARK:
            raise KickError(f"the loop figures hold no crossing at {suffix}")
    for suffix, frequency in found.items():
        if not math.isfinite(frequency) or frequency <= 0:
            raise KickError(f"crossing at {suffix} is {frequency:g} Hz")
    if loop.DARK not in found:
        found[loop.DARK] = min(found.values())
    return {suffix: found[suffix] for suffix, _ in loop.CONDITIONS}


def run_times(frequencies):
    """Max step, window start and stop of each condition, and the dark run's bounds, in s."""
    times = {}
    for suffix, frequency in frequencies.items():
        period = 1.0 / frequency
        start = KICK_TIME + WAIT_PERIODS * period
        times[f"step_{suffix}"] = period / STEPS_PER_PERIOD
        times[f"start_{suffix}"] = start
        times[f"stop_{suffix}"] = start + READ_PERIODS * period
        times[f"period_{suffix}"] = period
    period = times[f"period_{loop.DARK}"]
    times["dark_limit"] = DARK_LIMIT
    times["dark_stop"] = DARK_LIMIT + (WAIT_PERIODS + READ_PERIODS + 1) * period
    return times


def times_file(times):
    return "".join(f".csparam {name} = {value:.9g}\n" for name, value in times.items())


# ------------------------------------------------------------------
# Recovery and buffer case
# ------------------------------------------------------------------
def read_record(path):
    try:
        return measure.read_run(path)
    except measure.MeasureError as error:
        raise KickError(str(error)) from None


def level_at(times, volts, time, path):
    if not times[0] <= time <= times[-1]:
        raise KickError(f"{path}: {time:g} s lies outside the run, {times[0]:g} to {times[-1]:g} s")
    return float(np.interp(time, times, volts))


def recovery(path):
    """Time from the dark step to the first fall of OUT by RECOVERY_FALL, in us."""
    times, volts = read_record(path)
    level = level_at(times, volts, RECOVERY_READ, path) - RECOVERY_FALL
    falls = np.flatnonzero((volts[:-1] >= level) & (volts[1:] < level))
    if not falls.size:
        raise KickError(f"{path}: OUT never fell {1e3 * RECOVERY_FALL:g} mV below its level at {RECOVERY_READ:g} s")
    index = falls[0]
    share = (volts[index] - level) / (volts[index] - volts[index + 1])
    crossing = times[index] + share * (times[index + 1] - times[index])
    return 1e6 * float(crossing - KICK_TIME)


def buffer_case(path):
    """Kick of OUT and what is left of it after the settling window, in mV."""
    times, volts = read_record(path)
    before = level_at(times, volts, BUFFER_BEFORE, path)

    # peak over the window and its ends
    inside = volts[(times >= BUFFER_KICK) & (times <= BUFFER_PEAK_STOP)]
    ends = [level_at(times, volts, time, path) for time in (BUFFER_KICK, BUFFER_PEAK_STOP)]
    peak = max(ends + [float(volt) for volt in inside])
    after = level_at(times, volts, BUFFER_KICK + BUFFER_SETTLE, path)
    return 1e3 * (peak - before), 1e3 * (after - before)


def bench_figures(folder):
    """Recovery and buffer-case figures from their records, checked for sign."""
    folder = Path(folder)
    result = {"recovery_1n_us": recovery(folder / RECOVERY_DATA)}
    for case in BUFFER_CASES:
        kick, left = buffer_case(folder / f"kick_buffer_{case}.dat")
        result[f"kick_{case}_mv"] = kick
        result[f"left_{case}_mv"] = left
    for name in POSITIVE:
        if not result[name] > 0:
            raise KickError(f"{name} = {result[name]:g}, expected above zero")
    return result


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
def deck(template, header_path, netlist_path, times_path):
    lines = template.splitlines()
    cell = [i for i, line in enumerate(lines) if re.match(r"\.include\s+\S*receptor\.spice\s*$", line.strip())]
    timing = [i for i, line in enumerate(lines) if line.strip() == f".include {TIMES_FILE}"]
    if len(cell) != 1 or len(timing) != 1:
        raise KickError(f"kick deck must include the receptor netlist and {TIMES_FILE} once each")
    lines[timing[0]] = f".include {times_path}"
    lines[cell[0]:cell[0] + 1] = [f".include {header_path}", f".include {netlist_path}"]
    return "\n".join(lines) + "\n"


def windows(times, printed):
    """Ring window of every kick run, by the name of its data file."""
    result = {}
    for source in SOURCES:
        for suffix, _ in loop.CONDITIONS:
            result[f"{source}_{suffix}"] = (times[f"start_{suffix}"], times[f"stop_{suffix}"])
    start, stop = printed["window_dark_start"], printed["window_dark_stop"]
    if printed["dark_last_s"] < stop * (1 - 1e-6):
        raise KickError(f"dark run ended at {printed['dark_last_s']:g} s, before its window closed at {stop:g} s")
    result["dark"] = (start, stop)
    return result


def run(template_path, loop_template_path, header_path, netlist_path, folder, temperature):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        loop_figures = loop.run(loop_template_path, header_path, netlist_path, folder / "loop", temperature)
    except loop.LoopError as error:
        raise KickError(f"loop run: {error}") from None
    times = run_times(crossings(loop_figures))
    times_path = folder / TIMES_FILE
    times_path.write_text(times_file(times))

    try:
        sensed_path = loop.write_sensed(netlist_path, folder)
    except loop.LoopError as error:
        raise KickError(str(error)) from None

    try:
        template = Path(template_path).read_text()
    except FileNotFoundError:
        raise KickError(f"{template_path}: kick deck not found; run rungm netlist") from None
    for path in folder.glob("kick_*.dat"):
        path.unlink()
    text = deck(template, Path(header_path).resolve(), sensed_path.resolve(), times_path.resolve())
    try:
        printed = spice.run(text, folder, list(PRINTED))
    except spice.SpiceError as error:
        raise KickError(str(error)) from None
    printed.update(bench_figures(folder))

    try:
        rings = measure.rings(folder, windows(times, printed))
        overshoots = {f"overshoot_{suffix}_pct": measure.overshoot(folder / f"kick_step_{suffix}.dat", KICK_TIME)
                      for suffix in STEP_CONDITIONS}
    except measure.MeasureError as error:
        raise KickError(str(error)) from None
    return {**rings, **overshoots, **printed,
            **{f"period_{suffix}_us": 1e6 * times[f"period_{suffix}"] for suffix, _ in loop.CONDITIONS}}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rungm.kick")
    parser.add_argument("--deck", default="build/benches/kick.sp", help="rendered kick deck")
    parser.add_argument("--loop-deck", default="build/benches/loop.sp", help="rendered loop deck")
    loop.add_run_options(parser)
    arguments = parser.parse_args(argv)

    try:
        netlist_path, header_path, folder, temperature = loop.run_environment(arguments)
        result = run(arguments.deck, arguments.loop_deck, header_path, netlist_path, folder, temperature)
    except (KickError, loop.LoopError, corners.CornerError) as error:
        print(f"kick: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
