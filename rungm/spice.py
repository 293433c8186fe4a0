# ------------------------------------------------------------------
# spice.py    batch ngspice runs in their own folders
# ------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from pathlib import Path

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")

# ngspice often exits 0 after these, so its log is read as well
ERROR_LINE = re.compile(
    r"^\s*(error\b|\*\*\* error|fatal\b)"
    r"|simulation\(s\) aborted"
    r"|could not find a valid modelname"
    r"|unknown subckt"
    r"|timestep too small"
    r"|no such vector"
    r"|is not available or has zero length"
    r"|singular matrix",
    re.IGNORECASE,
)


# The run folder's start-up file takes the place of the kit's and of
# signoff's, so it sets the kit's BSIM compatibility mode as they do.
# Without it the sky130 models read a few tenths of a dB apart at ss,
# ff and ff_hot from the same deck under signoff.
START_UP = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")

# a rendered bench names its cell by this include, which signoff replaces
CELL_INCLUDE = ".include ../cells/"


class SpiceError(Exception):
    pass


def run(deck, folder, names, seed=1, executable="ngspice"):
    """Runs deck text in folder and returns the values printed as 'name = number'."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    lines = deck.splitlines()
    if not lines:
        raise SpiceError(f"{path}: empty deck")

    # fixed seed after the title line, one thread from the run folder's start-up file
    lines.insert(1, f".option seed={seed}")
    path.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in START_UP))

    if shutil.which(executable) is None:
        raise SpiceError(f"{path}: {executable} is not on PATH")
    log = folder / "ngspice.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            [executable, "-b", path.name],
            cwd=folder, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
        )
    output = log.read_text(errors="replace").splitlines()
    if result.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited with {result.returncode}, see {log}")
    for line in output:
        if ERROR_LINE.search(line):
            raise SpiceError(f"{path}: ngspice error: {line.strip()}")
    return parse_values(output, names, path)


def schematic_deck(bench, cell, header):
    """Bench as signoff runs it on the schematic, the models after its title and the cell at its include."""
    lines = bench.splitlines()
    includes = [number for number, line in enumerate(lines) if line.startswith(CELL_INCLUDE)]
    if len(includes) != 1:
        raise SpiceError(f"the bench has {len(includes)} lines '{CELL_INCLUDE}...', expected exactly one")
    include = includes[0]
    deck = [lines[0], header.rstrip("\n"), *lines[1:include], cell.rstrip("\n"), *lines[include + 1:]]
    return "\n".join(deck) + "\n"


def parse_values(output, names, path):
    found = {}
    for line in output:
        match = VALUE_LINE.match(line)
        if match and match.group(1) in names:
            text = match.group(2)
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            name = match.group(1)
            if not math.isfinite(value):
                raise SpiceError(f"{path}: unparsed value for {name}: '{line.strip()}'")
            if name in found and found[name] != value:
                raise SpiceError(f"{path}: {name} printed twice, as {found[name]:g} and {value:g}")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{path}: no value printed for {', '.join(missing)}")
    return found
