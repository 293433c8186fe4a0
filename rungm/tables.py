# ------------------------------------------------------------------
# tables.py    device tables from ngspice at the sign-off corners
# ------------------------------------------------------------------
import math
import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from rungm import corners, spice

# ------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
WIDTHS  = (1.0, 10.0)
LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0, 8.0)

# (start, stop, step) in V; magnitudes, so a pfet's VGS is its VSG
GRID_VGS  = (0.0, 1.8, 0.02)
GRID_VSB  = (0.0, 1.0, 0.2)
GRID_VDS  = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.45, 0.6, 0.9, 1.2, 1.5, 1.8)
DIODE_VGS = (0.0, 1.8, 0.01)
DIODE_VSB = (0.0, 1.0, 0.05)

# The pnp's emitter sits where the receptor's loop holds it (0.92 V
# at 1 nA, tt), and the base is swept below it.
PNPS        = ("W0p68L0p68", "W3p40L3p40")
PNP_EMITTER = 0.9
PNP_VEB     = (0.1, 0.9, 0.002)
PNP_IB      = (1e-12, 1e-7)

FET_FIGURES = ("id", "gm", "gds", "gmb", "cgg", "vth")
PER_CURRENT = ("gm", "gds", "gmb")
FET_COLUMNS = ("corner", "temp", "device", "w", "l", "sweep", "vgs", "vds", "vsb") + FET_FIGURES
PNP_COLUMNS = ("corner", "temp", "device", "ve", "veb", "ib", "ie", "ic", "beta", "cpi", "cmu")

BOLTZMANN_Q = 8.617333262e-5
KELVIN      = 273.15

# Binned models: a lookup must name a swept geometry exactly.
GEOMETRY_TOLERANCE = 1e-9

# table rows start below the row count and the column names
FIRST_ROW_LINE = 3


class TableError(Exception):
    pass


def steps(sweep):
    start, stop, step = sweep
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def geometries():
    return [(device, w, l) for device in DEVICES for w in WIDTHS for l in LENGTHS]


def corner_settings(corner):
    try:
        corners.check(corner)
    except corners.CornerError as error:
        raise TableError(str(error)) from None
    process, temperature, _ = corners.CORNERS[corner]
    return process, temperature


def library():
    try:
        folder = corners.kit_folder()
    except corners.CornerError as error:
        raise TableError(str(error)) from None
    path = folder / "sky130.lib.spice"
    if not path.is_file():
        raise TableError(f"no model library at {path}")
    return path


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
def instance(device, index):
    return f"x{device[0]}{index}"


def fet_vectors(device, index):
    name = instance(device, index)
    inner = f"@m.{name}.m{DEVICES[device]}"
    parameters = {"gm": "gm", "gds": "gds", "gmb": "gmbs", "cgg": "cgg", "vth": "vth"}
    vectors = {"id": f"i(vm{name})"}
    vectors.update({figure: f"{inner}[{parameter}]" for figure, parameter in parameters.items()})
    return vectors


def pnp_vectors(index, size):
    inner = f"@q.xq{index}.qsky130_fd_pr__pnp_05v5_{size}"
    return {"ie": f"i(vmqe{index})", "ib": f"i(vmqb{index})", "cpi": f"{inner}[cpi]", "cmu": f"{inner}[cmu]"}


def sweep_list(sweep):
    return " ".join(f"{value:g}" for value in sweep)


def corner_deck(corner, sweeps=None):
    """Deck that runs the given sweeps of one corner, by default all of them."""
    process, temperature = corner_settings(corner)
    lines = [
        f"* rungm tables at {corner}",
        f".lib {library()} {process}",
        "",
        "* Each sweep point starts from the last, and the default abstol of",
        "* 1 pA leaves currents of a few pA up to 16% low.",
        ".option gmin=1e-15 abstol=1e-16",
        f".temp {temperature}",
        "",
        "* bias: the drain follows the gate when ediag has gain 1",
        "vgs g 0 0",
        "vds x 0 0",
        "ediag d x g 0 0",
        "vsb sb 0 0",
        "egp gp 0 g 0 -1",
        "edp dp 0 d 0 -1",
        "ebn bn 0 sb 0 -1",
        "",
    ]

    fet_saves = ["v(g)", "v(d)", "v(sb)"]
    for index, (device, w, l) in enumerate(geometries()):
        name = instance(device, index)
        if device == "nfet":
            lines.append(f"vm{name} d d{name} 0")
            lines.append(f"{name} d{name} g 0 bn {DEVICES[device]} W={w:g} L={l:g}")
        else:
            lines.append(f"vm{name} dp d{name} 0")
            lines.append(f"{name} d{name} gp 0 sb {DEVICES[device]} W={w:g} L={l:g}")
        fet_saves += fet_vectors(device, index).values()

    lines += ["", "* pnp: collector on the substrate, emitter held, base swept", f"vqe e 0 {PNP_EMITTER:g}", "vqb b 0 0"]
    pnp_saves = ["v(b)"]
    for index, size in enumerate(PNPS):
        lines.append(f"vmqe{index} e e{index} 0")
        lines.append(f"vmqb{index} b b{index} 0")
        lines.append(f"xq{index} 0 b{index} e{index} sky130_fd_pr__pnp_05v5_{size}")
        pnp_saves += pnp_vectors(index, size).values()

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(fet_saves + pnp_saves)]
    for sweep in sweeps or sweep_names():
        lines += sweep_commands(sweep, fet_saves, pnp_saves)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_names():
    return [f"grid{number}" for number in range(len(GRID_VDS))] + ["diode", "pnp"]


def sweep_commands(sweep, fet_saves, pnp_saves):
    if sweep.startswith("grid"):
        vds = GRID_VDS[int(sweep[4:])]
        vgs_start, vgs_stop, vgs_step = GRID_VGS
        vsb_start, vsb_stop, vsb_step = GRID_VSB
        return [
            "alter ediag gain=0",
            f"alter vds dc={vds:g}",
            f"dc vgs {vgs_start:g} {vgs_stop:g} {vgs_step:g} vsb {vsb_start:g} {vsb_stop:g} {vsb_step:g}",
            f"wrdata {sweep}.txt {' '.join(fet_saves)}",
            "destroy all",
        ]
    if sweep == "diode":
        vgs_start, vgs_stop, vgs_step = DIODE_VGS
        vsb_start, vsb_stop, vsb_step = DIODE_VSB
        return [
            "alter vds dc=0",
            "alter ediag gain=1",
            f"dc vgs {vgs_start:g} {vgs_stop:g} {vgs_step:g} vsb {vsb_start:g} {vsb_stop:g} {vsb_step:g}",
            f"wrdata diode.txt {' '.join(fet_saves)}",
            "destroy all",
        ]
    if sweep == "pnp":
        # base from PNP_EMITTER - VEB upwards
        veb_start, veb_stop, veb_step = PNP_VEB
        return [
            f"dc vqb {PNP_EMITTER - veb_stop:.6g} {PNP_EMITTER - veb_start:.6g} {veb_step:g}",
            f"wrdata pnp.txt {' '.join(pnp_saves)}",
            "destroy all",
        ]
    raise TableError(f"unknown sweep '{sweep}'")


# ------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------
def read_wrdata(path, vectors):
    """Columns of a wrdata file with one scale, by the vector names asked for."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: ngspice wrote no data")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise TableError(f"{path}: unreadable data ({error})") from None
    if len(header) != len(vectors) + 1 or data.shape[1] != len(header):
        raise TableError(f"{path}: {data.shape[1]} columns for {len(vectors)} vectors and a scale")
    if data.shape[0] == 0 or not np.all(np.isfinite(data)):
        raise TableError(f"{path}: empty or non-finite data")
    return {vector: data[:, index + 1] for index, vector in enumerate(vectors)}


def snap(values, grid, path):
    """Bias read back from ngspice, snapped onto the grid it was swept on."""
    index = np.abs(values[:, None] - grid[None, :]).argmin(axis=1)
    if np.max(np.abs(values - grid[index])) > 1e-4:
        raise TableError(f"{path}: bias off the swept grid")
    return grid[index]


def fet_frame(corner, data, sweep, path):
    _, temperature = corner_settings(corner)
    vgs_grid = steps(GRID_VGS if sweep == "grid" else DIODE_VGS)
    vsb_grid = steps(GRID_VSB if sweep == "grid" else DIODE_VSB)
    vgs = snap(data["v(g)"], vgs_grid, path)
    vsb = snap(data["v(sb)"], vsb_grid, path)
    vds = np.round(data["v(d)"], 6)
    frames = []
    for index, (device, w, l) in enumerate(geometries()):
        vectors = fet_vectors(device, index)
        sign = 1.0 if device == "nfet" else -1.0
        frame = pd.DataFrame({
            "vgs": vgs, "vds": vds, "vsb": vsb,
            "id": sign * data[vectors["id"]],
            "gm": data[vectors["gm"]],
            "gds": data[vectors["gds"]],
            "gmb": data[vectors["gmb"]],
            "cgg": data[vectors["cgg"]],
            "vth": np.abs(data[vectors["vth"]]),
        })
        frame.insert(0, "sweep", sweep)
        frame.insert(0, "l", l)
        frame.insert(0, "w", w)
        frame.insert(0, "device", device)
        frame.insert(0, "temp", temperature)
        frame.insert(0, "corner", corner)
        frames.append(frame)
    return pd.concat(frames, ignore_index=True)


def pnp_frame(corner, data):
    _, temperature = corner_settings(corner)
    frames = []
    veb = np.round(PNP_EMITTER - data["v(b)"], 6)
    for index, size in enumerate(PNPS):
        vectors = pnp_vectors(index, size)
        emitter = data[vectors["ie"]]
        base = -data[vectors["ib"]]
        collector = emitter - base
        frames.append(pd.DataFrame({
            "corner": corner, "temp": temperature, "device": f"pnp_05v5_{size}", "ve": PNP_EMITTER,
            "veb": veb, "ib": base, "ie": emitter, "ic": collector, "beta": collector / base,
            "cpi": data[vectors["cpi"]], "cmu": data[vectors["cmu"]],
        }))
    return pd.concat(frames, ignore_index=True)


# ------------------------------------------------------------------
# Workers
# ------------------------------------------------------------------
def worker_count(jobs, requested=None):
    """Concurrent ngspice runs: as requested or one a usable core, and no more than the jobs."""
    if requested is None:
        requested = len(os.sched_getaffinity(0))
    if isinstance(requested, bool) or not isinstance(requested, int) or requested < 1:
        raise ValueError(f"worker count {requested!r} is not a positive whole number")
    return max(1, min(requested, jobs))


# ------------------------------------------------------------------
# Building
# ------------------------------------------------------------------
def fet_path(folder, corner):
    return Path(folder) / f"fet_{corner}.csv"


def pnp_path(folder, corner):
    return Path(folder) / f"pnp_{corner}.csv"


def write_csv(frame, path):
    """CSV whose first line gives the row count, so a cut file is found."""
    temporary = path.with_suffix(".part")
    with open(temporary, "w") as handle:
        handle.write(f"# rungm tables: {len(frame)} rows\n")
        frame.to_csv(handle, index=False, float_format="%.7g")
    temporary.replace(path)


def read_sweeps(corner, run_folders):
    """Fet and pnp frames of one corner from the wrdata files in run_folders."""
    files = {}
    for run_folder in run_folders:
        for path in Path(run_folder).glob("*.txt"):
            files[path.stem] = path
    missing = [sweep for sweep in sweep_names() if sweep not in files]
    if missing:
        raise TableError(f"{corner}: ngspice wrote no data for {', '.join(missing)}")

    fet_names = ["v(g)", "v(d)", "v(sb)"]
    for index, (device, _, _) in enumerate(geometries()):
        fet_names += fet_vectors(device, index).values()
    frames = []
    for sweep in sweep_names()[:-1]:
        kind = "diode" if sweep == "diode" else "grid"
        frames.append(fet_frame(corner, read_wrdata(files[sweep], fet_names), kind, files[sweep]))

    pnp_names = ["v(b)"]
    for index, size in enumerate(PNPS):
        pnp_names += pnp_vectors(index, size).values()
    pnp = pnp_frame(corner, read_wrdata(files["pnp"], pnp_names))
    return pd.concat(frames, ignore_index=True), pnp


def build_corner(corner, folder, run_folder):
    """One ngspice process for every sweep of one corner; returns its seconds."""
    start = time.monotonic()
    run_folder = Path(run_folder)
    for stale in run_folder.glob("*.txt"):
        stale.unlink()
    spice.run(corner_deck(corner), run_folder, names=[])
    fets, pnp = read_sweeps(corner, [run_folder])

    Path(folder).mkdir(parents=True, exist_ok=True)
    write_csv(fets, fet_path(folder, corner))
    write_csv(pnp, pnp_path(folder, corner))
    return time.monotonic() - start


def build(folder, run_root, corner_names=None, workers=None):
    """Tables of every corner, each in its own ngspice process, run side by side."""
    corner_names = list(corner_names or corners.CORNERS)
    for corner in corner_names:
        corner_settings(corner)

    # Each corner runs in its own folder, so a corner named twice would
    # have two runs writing one folder.
    repeated = sorted({corner for corner in corner_names if corner_names.count(corner) > 1})
    if repeated:
        raise TableError(f"corner {', '.join(repeated)} named more than once")

    workers = worker_count(len(corner_names), workers)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = {corner: pool.submit(build_corner, corner, folder, Path(run_root) / corner) for corner in corner_names}
        return {corner: job.result() for corner, job in jobs.items()}


# ------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------
def read_csv(path, columns, corner):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no table; run 'rungm tables' first")
    with open(path, "rb") as handle:
        handle.seek(0, 2)
        if handle.tell() == 0:
            raise TableError(f"{path}: empty table")
        handle.seek(-1, 2)
        if handle.read(1) != b"\n":
            raise TableError(f"{path}: the last line is cut")
    with open(path) as handle:
        first = handle.readline()
        words = first.split()
        if len(words) != 5 or words[:3] != ["#", "rungm", "tables:"] or not words[3].isdigit():
            raise TableError(f"{path}: not a rungm table (first line '{first.strip()}')")
        expected = int(words[3])
        try:
            # Blank lines are kept as rows, so that line numbers hold.
            frame = pd.read_csv(handle, skip_blank_lines=False)
        except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
            raise TableError(f"{path}: unreadable table ({error})") from None
    if tuple(frame.columns) != tuple(columns):
        raise TableError(f"{path}: columns {', '.join(frame.columns)} are not the table's")
    if len(frame) != expected:
        raise TableError(f"{path}: {len(frame)} rows where the table holds {expected}; the file is cut")

    # corner label of every row
    labels = frame["corner"].astype(str).to_numpy()
    wrong = np.flatnonzero(labels != corner)
    if wrong.size:
        raise TableError(f"{path}, line {wrong[0] + FIRST_ROW_LINE}: a row of corner '{labels[wrong[0]]}' "
                         f"in the table of {corner}")

    numbers = frame.select_dtypes(include="number")
    if numbers.shape[1] != len(columns) - (3 if "sweep" in columns else 2) or not np.all(np.isfinite(numbers.to_numpy())):
        raise TableError(f"{path}: a figure is missing or not a number")

    # temperature of every row
    _, temperature = corner_settings(corner)
    temperatures = frame["temp"].to_numpy()
    wrong = np.flatnonzero(np.abs(temperatures - temperature) > 1e-6)
    if wrong.size:
        raise TableError(f"{path}, line {wrong[0] + FIRST_ROW_LINE}: a row at {temperatures[wrong[0]]:g} C "
                         f"in the table of {corner}, which is at {temperature:g} C")
    return frame


def problems(folder, corner_names=None):
    """What keeps the tables of each corner from loading, one line a file."""
    found = []
    for corner in corner_names or corners.CORNERS:
        corner_settings(corner)
        for path, columns in ((fet_path(folder, corner), FET_COLUMNS), (pnp_path(folder, corner), PNP_COLUMNS)):
            try:
                read_csv(path, columns, corner)
            except TableError as error:
                found.append(str(error))
    return found


class Tables:
    """Tables of the sign-off corners, looked up by interpolation only."""

    def __init__(self, folder, corner_names=None):
        self.folder = Path(folder)
        self.fets = {}
        self.pnps = {}
        for corner in corner_names or corners.CORNERS:
            corner_settings(corner)
            self.fets[corner] = read_csv(fet_path(folder, corner), FET_COLUMNS, corner)
            self.pnps[corner] = read_csv(pnp_path(folder, corner), PNP_COLUMNS, corner)
        self.cache = {}

    def fet_rows(self, corner, device, w, l, sweep):
        if corner not in self.fets:
            corner_settings(corner)
            raise TableError(f"no table loaded for corner '{corner}'")
        if device not in DEVICES:
            raise TableError(f"unknown device '{device}', expected one of {', '.join(DEVICES)}")
        frame = self.fets[corner]
        rows = frame[(frame.device == device) & (frame.sweep == sweep)
                     & (np.abs(frame.w - w) < GEOMETRY_TOLERANCE) & (np.abs(frame.l - l) < GEOMETRY_TOLERANCE)]
        if rows.empty:
            swept = sorted({(row.w, row.l) for row in frame[frame.device == device].itertuples()})
            listed = ", ".join(f"{sw:g}/{sl:g}" for sw, sl in swept)
            raise TableError(f"no {device} table at W={w:g} L={l:g} um; swept W/L: {listed}")
        return rows

    def grid(self, corner, device, w, l):
        key = ("grid", corner, device, w, l)
        if key not in self.cache:
            rows = self.fet_rows(corner, device, w, l, "grid")
            axes = [np.unique(rows[name].to_numpy()) for name in ("vds", "vsb", "vgs")]
            shape = tuple(len(axis) for axis in axes)
            if len(rows) != math.prod(shape):
                raise TableError(f"{device} {w:g}/{l:g} at {corner}: the grid is not complete")
            # gm, gds and gmb grow with ID in weak inversion, so their ratios
            # to ID are interpolated and ID in its logarithm.
            ordered = rows.sort_values(["vds", "vsb", "vgs"])
            current = ordered["id"].to_numpy().reshape(shape)
            if np.any(current <= 0):
                raise TableError(f"{device} {w:g}/{l:g} at {corner}: a grid current is not positive")
            values = {}
            for figure in FET_FIGURES:
                column = ordered[figure].to_numpy().reshape(shape)
                if figure == "id":
                    column = np.log(current)
                elif figure in PER_CURRENT:
                    column = column / current
                values[figure] = RegularGridInterpolator(axes, column, bounds_error=True)
            self.cache[key] = values
        return self.cache[key]

    def point(self, corner, device, w, l, vgs, vds, vsb):
        """Every figure of one bias point, from the grid sweep."""
        interpolators = self.grid(corner, device, w, l)
        position = np.array([vds, vsb, vgs])
        try:
            figures = {figure: float(interpolator(position)[0]) for figure, interpolator in interpolators.items()}
        except ValueError:
            raise TableError(f"{device} {w:g}/{l:g} at {corner}: VGS={vgs:g} VDS={vds:g} VSB={vsb:g} V "
                             f"lies outside the swept range") from None
        figures["id"] = math.exp(figures["id"])
        for figure in PER_CURRENT:
            figures[figure] *= figures["id"]
        return figures

    def diode(self, corner, device, w, l):
        key = ("diode", corner, device, w, l)
        if key not in self.cache:
            rows = self.fet_rows(corner, device, w, l, "diode").sort_values(["vsb", "vgs"])
            vsb = np.unique(rows.vsb.to_numpy())
            vgs = np.unique(rows.vgs.to_numpy())
            if len(rows) != len(vsb) * len(vgs):
                raise TableError(f"{device} {w:g}/{l:g} at {corner}: the diode sweep is not complete")
            current = rows.id.to_numpy().reshape(len(vsb), len(vgs))

            # Below a few UT the drain term 1 - exp(-VDS/UT) bends ln ID, so
            # the diode current is divided by it before interpolation.  At
            # VGS = VDS = 0 the quotient is the limit (gm + gds) UT.
            thermal = BOLTZMANN_Q * (float(rows.temp.iloc[0]) + KELVIN)
            if vgs[0] != 0:
                raise TableError(f"{device} {w:g}/{l:g} at {corner}: the diode sweep does not start at 0 V")
            reduced = np.empty_like(current)
            reduced[:, 1:] = current[:, 1:] / -np.expm1(-vgs[1:] / thermal)
            slope = (rows.gm.to_numpy() + rows.gds.to_numpy()).reshape(len(vsb), len(vgs))
            reduced[:, 0] = slope[:, 0] * thermal
            self.cache[key] = (vsb, vgs, reduced, thermal)
        return self.cache[key]

    def diode_vgs(self, corner, device, w, l, current, vsb):
        """Gate voltage of a diode-connected fet carrying current, with its source vsb above the body."""
        vsb_axis, vgs_axis, table, thermal = self.diode(corner, device, w, l)
        if not vsb_axis[0] <= vsb <= vsb_axis[-1]:
            raise TableError(f"{device} {w:g}/{l:g} at {corner}: VSB={vsb:g} V lies outside "
                             f"{vsb_axis[0]:g} to {vsb_axis[-1]:g} V")
        upper = int(np.clip(np.searchsorted(vsb_axis, vsb), 1, len(vsb_axis) - 1))
        lower = upper - 1
        share = (vsb - vsb_axis[lower]) / (vsb_axis[upper] - vsb_axis[lower])
        gates = [self.invert(vgs_axis, table[index], thermal, current,
                             f"{device} {w:g}/{l:g} at {corner}, VSB={vsb_axis[index]:g} V")
                 for index in (lower, upper)]
        return (1 - share) * gates[0] + share * gates[1]

    @staticmethod
    def invert(vgs_axis, reduced, thermal, current, where):
        """VGS at which a diode carries current, with ln(ID / (1 - exp(-VGS/UT))) interpolated."""
        if not current > 0:
            raise TableError(f"{where}: current {current!r} is not positive")
        if np.any(reduced <= 0):
            raise TableError(f"{where}: a swept current is not positive")
        swept = reduced * -np.expm1(-vgs_axis / thermal)
        above = np.nonzero(swept >= current)[0]
        if len(above) == 0:
            raise TableError(f"{where}: {current:.3g} A lies above the swept current of {swept.max():.3g} A")
        index = max(above[0], 1)
        if np.any(np.diff(swept[max(index - 3, 0):index + 3]) <= 0):
            raise TableError(f"{where}: current does not rise with VGS near {current:.3g} A")

        # ln(reduced) is linear on the interval; the drain term is exact
        logs = np.log(reduced[index - 1:index + 1])
        low, high = float(vgs_axis[index - 1]), float(vgs_axis[index])

        def excess(vgs):
            share = (vgs - low) / (high - low)
            return logs[0] + share * (logs[1] - logs[0]) + math.log(-math.expm1(-vgs / thermal)) - math.log(current)

        floor = max(low, 1e-9)
        if excess(floor) > 0:
            raise TableError(f"{where}: {current:.3g} A lies below the swept current")
        return float(brentq(excess, floor, high, xtol=1e-10))

    def pnp(self, corner, size, base_current):
        """Emitter current, beta and junction capacitances at one base current."""
        if corner not in self.pnps:
            corner_settings(corner)
            raise TableError(f"no table loaded for corner '{corner}'")
        frame = self.pnps[corner]
        rows = frame[frame.device == f"pnp_05v5_{size}"].sort_values("veb")
        if rows.empty:
            raise TableError(f"no pnp table for size '{size}', expected one of {', '.join(PNPS)}")
        low, high = PNP_IB
        if not low <= base_current <= high:
            raise TableError(f"pnp {size} at {corner}: IB={base_current:.3g} A lies outside {low:g} to {high:g} A")

        # Near VEB = 0 the base current is junction leakage of either sign.
        rows = rows[rows.ib >= low / 10]
        logs = np.log(rows.ib.to_numpy())
        if np.any(np.diff(logs) <= 0):
            raise TableError(f"pnp {size} at {corner}: base current does not rise with VEB")
        target = math.log(base_current)
        if not logs[0] <= target <= logs[-1]:
            raise TableError(f"pnp {size} at {corner}: IB={base_current:.3g} A lies outside the swept "
                             f"{rows.ib.min():.3g} to {rows.ib.max():.3g} A")
        figures = {"ie": math.exp(np.interp(target, logs, np.log(rows.ie.to_numpy())))}
        for figure in ("veb", "beta", "cpi", "cmu"):
            figures[figure] = float(np.interp(target, logs, rows[figure].to_numpy()))
        return figures
