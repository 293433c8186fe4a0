# ------------------------------------------------------------------
# loop.py    receptor loop gain by double injection at g
# ------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from rungm import corners, spice

# probe placement
CELL          = "receptor"
LOOP_CELL     = "receptor_loop"
GATE_NET      = "g"
PROBE_NET     = "g_probe"
MIRROR_DRAINS = ("e", "OUT")

# Light conditions of the loop and kick benches, figure suffix and
# photocurrent in A.  The shielded receptor runs on leakage alone, a few
# fA at 27 C, so no photocurrent and 10 fA come below the decades.
DARK       = "dark"
CONDITIONS = [(DARK, 0.0), ("10f", 1e-14), ("1p", 1e-12), ("10p", 1e-11), ("100p", 1e-10),
              ("1n", 1e-9), ("10n", 1e-8), ("100n", 1e-7)]

# base capacitance, read from the PHOTO admittance at 1 nA, far above
# the loop's crossing and far below the base zero's conductance
BASE_CURRENT   = ("1n", 1e-9)
BASE_FREQUENCY = 1e6
BASE_DATA      = "loop_base.dat"

# emitter current sense, a zero-volt source in the emitter lead of MPE
SENSE_NET      = "e_sense"
SENSE_SOURCE   = "VSENSE"
SENSE_FILE     = "receptor_sense.spice"

# AC sweep, rendered into the loop deck
PER_DECADE    = 40
SWEEP         = f"dec {PER_DECADE} 1m 1g"

BOLTZMANN_OVER_Q = 8.617333e-5

# Larger steps between adjacent points leave the unwrapped phase
# undecided, so the sweep is too coarse for the loop.
PHASE_STEP    = 45.0

# The lowest point of a negative-feedback loop lies between an
# integrator (-90 degrees) and a flat gain (0 degrees).
NEGATIVE_PHASE = (-135.0, 45.0)


class LoopError(Exception):
    pass


# ------------------------------------------------------------------
# Netlist edit
# ------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise LoopError("netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def net_matches(name, net):
    return name == net or re.fullmatch(rf"{re.escape(net)}__\d+", name) is not None


def receptor_body(text):
    """Logical lines of a netlist and the line numbers of the receptor's .subckt and .ends."""
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{CELL}(\s|$)", line.strip(), re.I)]
    if len(starts) != 1:
        raise LoopError(f"netlist holds {len(starts)} subcircuits named {CELL}, expected one")
    start = starts[0]
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise LoopError(f"subcircuit {CELL} has no .ends")
    return lines, start, end


def pfet_terminals(line):
    """Fields and drain, gate, source, bulk of a pfet instance, or None for any other line."""
    fields = line.split()
    if not fields or fields[0].startswith("*") or not fields[0][0] in "Xx":
        return None
    model = next((field for field in fields[1:] if "=" not in field and "pfet" in field.lower()), None)
    if model is None:
        return None
    nodes = fields[1:fields.index(model)]
    if len(nodes) != 4:
        raise LoopError(f"cannot read the terminals of '{line.strip()}'")
    return fields, nodes


def probe_netlist(text):
    """Moves the gates of the two mirror pfets from g onto a probe net.

    Returns a netlist whose subcircuit receptor_loop has the ports of the
    receptor followed by g (the gain-stage side) and g_probe (the gates).
    """
    lines, start, end = receptor_body(text)
    header = lines[start].split()
    ports = header[2:]
    if GATE_NET in ports or PROBE_NET in ports:
        raise LoopError(f"{GATE_NET} or {PROBE_NET} is already a port of {CELL}")

    body = lines[start + 1:end]
    if not any(re.search(rf"(^|\s){GATE_NET}(\s|$)", line) for line in body if not line.startswith("*")):
        raise LoopError(f"net {GATE_NET} is not in subcircuit {CELL}")

    moved = {}
    edited = []
    for line in body:
        found = pfet_terminals(line)
        if found is None:
            edited.append(line)
            continue
        fields, (drain, gate, source, bulk) = found
        if not net_matches(gate, GATE_NET):
            edited.append(line)
            continue
        other = {drain, source} - {"VDD"}
        if len(other) != 1 or "VDD" not in (drain, source):
            raise LoopError(f"pfet with its gate on {GATE_NET} is not a mirror device: '{line.strip()}'")
        (output,) = other
        if output not in MIRROR_DRAINS:
            raise LoopError(f"pfet with its gate on {GATE_NET} drives {output}, not {' or '.join(MIRROR_DRAINS)}")
        if output in moved:
            raise LoopError(f"two pfets with their gates on {GATE_NET} drive {output}")
        moved[output] = fields[0]
        fields[2] = PROBE_NET
        edited.append(" ".join(fields))

    missing = [net for net in MIRROR_DRAINS if net not in moved]
    if missing:
        raise LoopError(f"no mirror pfet with its gate on {GATE_NET} drives {', '.join(missing)}")

    result = lines[:start]
    result.append(" ".join([".subckt", LOOP_CELL, *ports, GATE_NET, PROBE_NET]))
    result += edited
    result += lines[end:]
    return "\n".join(result) + "\n", moved


def sense_netlist(text):
    """Puts a zero-volt source between MPE and the emitter.

    The receptor keeps its name and ports; i(v.xdut.vsense) is then the
    emitter current that MPE supplies.
    """
    emitter = MIRROR_DRAINS[0]
    lines, start, end = receptor_body(text)
    found = []
    for index in range(start + 1, end):
        terminals = pfet_terminals(lines[index])
        if terminals is None:
            continue
        fields, (drain, gate, source, bulk) = terminals
        if net_matches(gate, GATE_NET) and emitter in (drain, source) and "VDD" in (drain, source):
            found.append(index)
    if len(found) != 1:
        raise LoopError(f"{len(found)} mirror pfets with their gates on {GATE_NET} drive {emitter}, expected one")
    if any(re.search(rf"(^|\s){SENSE_NET}(\s|$)", line) for line in lines[start:end]):
        raise LoopError(f"net {SENSE_NET} is already in subcircuit {CELL}")

    index = found[0]
    fields = lines[index].split()
    position = 1 if fields[1] == emitter else 3
    fields[position] = SENSE_NET
    result = lines[:index] + [" ".join(fields), f"{SENSE_SOURCE} {SENSE_NET} {emitter} 0"] + lines[index + 1:]
    return "\n".join(result) + "\n"


def write_sensed(netlist_path, folder):
    """Writes the receptor netlist with its sense source into the run folder and returns its path."""
    try:
        source = Path(netlist_path).read_text()
    except FileNotFoundError:
        raise LoopError(f"{netlist_path}: netlist not found") from None
    path = Path(folder) / SENSE_FILE
    path.write_text(sense_netlist(source))
    return path


# ------------------------------------------------------------------
# Loop gain from the two injections
# ------------------------------------------------------------------
def read_ac(path, columns):
    """Numeric rows of a wrdata file of an AC run, each of the given number of columns."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise LoopError(f"{path}: AC data not found") from None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue

        # wrdata's vector names, on the first line only
        if number == 1 and fields[0] == "frequency":
            continue
        if len(fields) != columns:
            raise LoopError(f"{path}:{number}: expected {columns} columns, got '{line.strip()}'")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}:{number}: value is not finite")
        rows.append(values)
    return rows


def read_injection(path):
    """Frequency and complex v(x), v(y), i(vprobe) of one AC run."""
    rows = read_ac(path, 7)
    if len(rows) < 2:
        raise LoopError(f"{path}: fewer than two frequency points")
    data = np.array(rows)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequencies do not rise")
    driver = data[:, 1] + 1j * data[:, 2]
    load = data[:, 3] + 1j * data[:, 4]
    current = data[:, 5] + 1j * data[:, 6]
    return frequency, driver, load, current


def loop_gain(voltage_run, current_run):
    """Middlebrook's double injection at a series voltage and a shunt current probe.

    The voltage run drives v(load) - v(driver) = 1 with no injected current,
    the current run injects 1 A into the driver node with the series source
    at zero.  i(vprobe) flows from the load node to the driver node.
    """
    frequency, driver_v, load_v, _ = voltage_run
    frequency_i, _, _, current_i = current_run
    if len(frequency) != len(frequency_i) or np.any(np.abs(frequency / frequency_i - 1) > 1e-9):
        raise LoopError("the two injections were not swept at the same frequencies")
    if np.any(load_v == 0) or np.any(current_i == 0):
        raise LoopError("a probe node carries no signal")
    voltage_ratio = -driver_v / load_v
    current_ratio = (1 + current_i) / (-current_i)
    return frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, gain):
    """DC gain, unity-gain frequency and phase margin of a loop gain.

    A loop that is positive feedback at its lowest point, or whose gain
    does not fall through unity inside the sweep, raises.  The phase is
    unwrapped from the lowest point and the margin is read at the last
    crossing, so a phase that dips below -180 degrees and comes back
    before the crossing is read correctly.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(gain):
        raise LoopError("too few frequency points")
    if not np.all(np.isfinite(gain)) or not np.all(np.isfinite(frequency)):
        raise LoopError("loop gain is not finite")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise LoopError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = magnitude > 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]

    # Only the phase up to the crossing makes the margin.  Far below
    # unity a coupling path past the loop can turn the phase within a
    # step, and that is no error.
    checked = falls[-1] + 2 if len(falls) else len(phase)
    steps = np.abs(np.diff(phase[:checked]))
    if np.any(steps > PHASE_STEP):
        worst = int(np.argmax(steps))
        raise LoopError(f"phase moves {steps[worst]:.0f} degrees between {frequency[worst]:g} and "
                        f"{frequency[worst + 1]:g} Hz, so the sweep cannot decide its direction")
    low, high = NEGATIVE_PHASE
    if not low < phase[0] < high:
        raise LoopError(f"positive feedback: loop phase {phase[0]:.1f} degrees at {frequency[0]:g} Hz")
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz never exceeds unity")

    if len(falls) == 0:
        raise LoopError(f"loop gain does not cross unity below {frequency[-1]:g} Hz")
    if np.any(above[falls[-1] + 1:]):
        raise LoopError(f"loop gain is above unity at the last point, {frequency[-1]:g} Hz")
    index = falls[-1]
    log_f = np.log10(frequency[index:index + 2])
    log_m = np.log10(magnitude[index:index + 2])
    share = log_m[0] / (log_m[0] - log_m[1])
    crossing_hz = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])

    # A phase lead past 0 degrees at the crossing comes from a local loop
    # left closed inside the probe, where a Bode margin means nothing.
    if crossing_phase > 0:
        raise LoopError(f"phase at the crossing, {crossing_hz:g} Hz, is {crossing_phase:+.1f} degrees: "
                        "the loop gain is not minimum-phase and no margin is read")
    return {
        "dc_db": 20 * math.log10(magnitude[0]),
        "ugf_hz": crossing_hz,
        "pm_deg": 180.0 + crossing_phase,
    }


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
def deck(template, header_path, netlist_path, data_names):
    lines = template.splitlines()
    include = [i for i, line in enumerate(lines) if re.match(r"\.include\s+\S*receptor\.spice\s*$", line.strip())]
    if len(include) != 1:
        raise LoopError("loop deck must include the receptor netlist once")
    lines[include[0]:include[0] + 1] = [f".include {header_path}", f".include {netlist_path}"]
    text = "\n".join(lines) + "\n"
    for name in data_names:
        if name not in text:
            raise LoopError(f"loop deck writes no {name}")
    return text


def data_names():
    names = [f"loop_{suffix}_{kind}.dat" for suffix, _ in CONDITIONS for kind in ("v", "i")]
    return names + [BASE_DATA]


def run(template_path, header_path, netlist_path, folder, temperature):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        source = Path(netlist_path).read_text()
    except FileNotFoundError:
        raise LoopError(f"{netlist_path}: netlist not found") from None
    edited, _ = probe_netlist(source)
    edited_path = folder / f"{LOOP_CELL}.spice"
    edited_path.write_text(edited)

    try:
        template = Path(template_path).read_text()
    except FileNotFoundError:
        raise LoopError(f"{template_path}: loop deck not found; run rungm netlist") from None
    names = data_names()
    for name in names:
        (folder / name).unlink(missing_ok=True)
    text = deck(template, Path(header_path).resolve(), edited_path.resolve(), names)
    try:
        spice.run(text, folder, [])
    except spice.SpiceError as error:
        raise LoopError(str(error)) from None
    return figures(folder, temperature)


def peak_gain(frequency, gain):
    """Largest loop gain in dB, or None where it reaches unity."""
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    if len(magnitude) < 2 or not np.all(np.isfinite(magnitude)):
        raise LoopError("loop gain is not finite")
    peak = float(np.max(magnitude))
    return None if peak >= 1 else 20 * math.log10(peak)


def base_capacitance(path):
    """Capacitance on PHOTO from v(photo) under 1 A of AC current, in F."""
    frequency, voltage = read_admittance(path)
    admittance = 1 / voltage
    capacitance = admittance.imag / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise LoopError(f"{path}: PHOTO admittance {admittance:.3g} S is not capacitive")
    if abs(admittance.real) > 0.1 * abs(admittance.imag):
        raise LoopError(f"{path}: PHOTO admittance {admittance:.3g} S is not capacitive at {frequency:g} Hz")
    return capacitance


def read_admittance(path):
    rows = read_ac(path, 3)
    if len(rows) != 1:
        raise LoopError(f"{path}: {len(rows)} frequency points, expected one")
    frequency, real, imaginary = rows[0]
    if abs(frequency / BASE_FREQUENCY - 1) > 1e-6:
        raise LoopError(f"{path}: admittance read at {frequency:g} Hz, expected {BASE_FREQUENCY:g} Hz")
    if real == 0 and imaginary == 0:
        raise LoopError(f"{path}: PHOTO carries no signal")
    return frequency, complex(real, imaginary)


def figures(folder, temperature):
    """Margin and crossing at each light condition, and the crossing over the base zero at 1 nA.

    With no photocurrent a loop gain below unity at every frequency is a
    result of its own, printed as its peak; at every other condition it
    is an error.
    """
    folder = Path(folder)
    result = {}
    margins = []
    for suffix, _ in CONDITIONS:
        frequency, gain = loop_gain(read_injection(folder / f"loop_{suffix}_v.dat"),
                                    read_injection(folder / f"loop_{suffix}_i.dat"))
        if suffix == DARK:
            peak = peak_gain(frequency, gain)
            if peak is not None:
                result[f"peak_{suffix}_db"] = peak
                continue
        try:
            figure = margin(frequency, gain)
        except LoopError as error:
            raise LoopError(f"at {suffix}: {error}") from None
        result[f"dc_{suffix}_db"] = figure["dc_db"]
        result[f"ugf_{suffix}_hz"] = figure["ugf_hz"]
        result[f"pm_{suffix}_deg"] = figure["pm_deg"]
        margins.append(figure["pm_deg"])
    result["pm_min_deg"] = min(margins)

    suffix, current = BASE_CURRENT
    capacitance = base_capacitance(folder / BASE_DATA)
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    zero = current / (2 * math.pi * thermal * capacitance)
    result["cb_pf"] = 1e12 * capacitance
    result[f"zero_{suffix}_hz"] = zero
    result[f"zero_ratio_{suffix}"] = result[f"ugf_{suffix}_hz"] / zero
    return result


def signoff_environment():
    """Netlist, header, run folder and temperature that signoff hands a command bench."""
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LoopError(f"{', '.join(missing)} not set; run under signoff or give --schematic")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise LoopError(f"SIGNOFF_TEMP is '{os.environ['SIGNOFF_TEMP']}', not a temperature") from None
    return (os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_DIR"]),
            temperature)


def add_run_options(parser):
    parser.add_argument("--schematic", help="receptor netlist for a run outside signoff")
    parser.add_argument("--corner", help="corner of a run outside signoff")
    parser.add_argument("--dir", help="run folder of a run outside signoff")


def run_environment(arguments):
    """Netlist, header, run folder and temperature of a command bench, on a schematic or under signoff."""
    if not arguments.schematic:
        return signoff_environment()
    if not arguments.corner or not arguments.dir:
        raise LoopError("--schematic needs --corner and --dir")
    folder = Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(corners.header(arguments.corner))
    return arguments.schematic, header_path, folder, corners.temperature(arguments.corner)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rungm.loop")
    parser.add_argument("--deck", default="build/benches/loop.sp", help="rendered loop deck")
    add_run_options(parser)
    arguments = parser.parse_args(argv)

    try:
        netlist_path, header_path, folder, temperature = run_environment(arguments)
        result = run(arguments.deck, header_path, netlist_path, folder, temperature)
    except (LoopError, corners.CornerError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
