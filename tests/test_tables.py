# ------------------------------------------------------------------
# test_tables.py    device tables against single ngspice runs
# ------------------------------------------------------------------
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rungm import corners, spice, tables

ROOT = Path(__file__).resolve().parent.parent

# One small tt table: the 10/1 nfet and pfet of the feedback stack, the
# full VGS sweeps and a few VDS and VSB points.
SWEEPS = {
    "WIDTHS":    (10.0,),
    "LENGTHS":   (1.0,),
    "GRID_VDS":  (0.1, 0.9),
    "GRID_VSB":  (0.0, 0.4, 0.2),
    "DIODE_VSB": (0.0, 0.3, 0.05),
}
W, L = 10.0, 1.0
PNP  = "W0p68L0p68"

# kT/q at 27 C
THERMAL = 1.380649e-23 * (27 + 273.15) / 1.602176634e-19


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    with pytest.MonkeyPatch.context() as patch:
        for name, value in SWEEPS.items():
            patch.setattr(tables, name, value)
        tables.build_corner("tt", folder, folder / "run")
    return folder


@pytest.fixture(scope="module")
def table(folder):
    return tables.Tables(folder, ["tt"])


# ------------------------------------------------------------------
# Single ngspice runs, through the sign-off model header
# ------------------------------------------------------------------
def run_op(title, lines, prints, folder):
    # gmin as in the table deck, so that pA currents are not shunted
    deck = [f"* {title}", corners.header("tt").rstrip(), ".option gmin=1e-15", *lines,
            ".control", "op", *(f"let {name} = {value}" for name, value in prints.items()),
            "print " + " ".join(prints), ".endc", ".end"]
    return spice.run("\n".join(deck) + "\n", folder, list(prints))


def fet_op(device, vgs, vds, vsb, folder):
    """ID and gm as magnitudes, so a pfet reads like the table."""
    model = tables.DEVICES[device]
    if device == "nfet":
        bias = [f"vgate g 0 {vgs:g}", f"vdrain d 0 {vds:g}", f"vbody b 0 {-vsb:g}", "vmeter d drain 0"]
    else:
        bias = [f"vgate g 0 {-vgs:g}", f"vdrain d 0 {-vds:g}", f"vbody b 0 {vsb:g}", "vmeter drain d 0"]
    lines = [*bias, f"xm1 drain g 0 b {model} W={W:g} L={L:g}"]
    prints = {"id": "i(vmeter)", "gm": f"@m.xm1.m{model}[gm]"}
    return run_op(f"{device} at one bias point", lines, prints, folder)


def diode_op(current, vsb, folder):
    lines = [f"vsource s 0 {vsb:g}", f"ibias 0 d {current:g}",
             f"xm1 d d s 0 {tables.DEVICES['nfet']} W={W:g} L={L:g}"]
    return run_op("diode-connected nfet", lines, {"vgs": "v(d) - v(s)"}, folder)["vgs"]


def pnp_op(veb, folder):
    emitter = tables.PNP_EMITTER
    lines = [f"vemitter e 0 {emitter:g}", f"vbase b 0 {emitter - veb:.9f}", "vme e emitter 0", "vmb b base 0",
             f"xq1 0 base emitter sky130_fd_pr__pnp_05v5_{PNP}"]
    return run_op("pnp at one base voltage", lines, {"ie": "i(vme)", "ib": "-i(vmb)"}, folder)


# ------------------------------------------------------------------
# Grid lookup
# ------------------------------------------------------------------
# Weak-inversion points sit where gm/ID is near its peak (nfet VT is
# about 0.59 V, pfet 1.03 V, at VDS = 0.9 V).
POINTS = [
    pytest.param("nfet", 0.40, 0.9, 0.0, 0.02, id="nfet-grid-weak"),
    pytest.param("nfet", 1.00, 0.1, 0.2, 0.02, id="nfet-grid-triode"),
    pytest.param("nfet", 0.06, 0.9, 0.0, 0.02, id="nfet-grid-pA"),
    pytest.param("nfet", 0.31, 0.9, 0.0, 0.03, id="nfet-mid-weak"),
    pytest.param("nfet", 1.01, 0.9, 0.4, 0.03, id="nfet-mid-strong"),
    pytest.param("pfet", 0.80, 0.9, 0.0, 0.02, id="pfet-grid-weak"),
    pytest.param("pfet", 1.40, 0.1, 0.2, 0.02, id="pfet-grid-triode"),
    pytest.param("pfet", 0.51, 0.9, 0.0, 0.03, id="pfet-mid-weak"),
    pytest.param("pfet", 1.41, 0.9, 0.4, 0.03, id="pfet-mid-strong"),
]


@pytest.mark.parametrize("device, vgs, vds, vsb, id_tolerance", POINTS)
def test_point_matches_single_run(table, tmp_path, device, vgs, vds, vsb, id_tolerance):
    looked_up = table.point("tt", device, W, L, vgs, vds, vsb)
    simulated = fet_op(device, vgs, vds, vsb, tmp_path)
    assert simulated["id"] > 0 and simulated["gm"] > 0
    assert looked_up["id"] == pytest.approx(simulated["id"], rel=id_tolerance, abs=0)
    assert looked_up["gm"] == pytest.approx(simulated["gm"], rel=0.03, abs=0)


def test_weak_inversion_gm_over_id(table):
    step = 0.02
    below, point, above = (table.point("tt", "nfet", W, L, vgs, 0.9, 0.0) for vgs in (0.18, 0.20, 0.22))
    efficiency = point["gm"] / point["id"]

    # slope of ln ID from the neighbouring grid points
    slope = (math.log(above["id"]) - math.log(below["id"])) / (2 * step)
    assert efficiency == pytest.approx(slope, rel=0.02)

    # Hand value 1/(n UT), with n from the body transconductance. The
    # model's slope factor holds interface and coupling terms that gmb
    # does not see, so the hand value sits about 8 % high at 0.2 V.
    factor = 1 + point["gmb"] / point["gm"]
    assert efficiency == pytest.approx(1 / (factor * THERMAL), rel=0.10)


@pytest.mark.parametrize("current", [1e-9, 1e-11], ids=["1nA", "10pA"])
def test_diode_vgs_matches_single_run(table, tmp_path, current):
    # upper stack device, its source lifted between the 50 mV VSB points
    vsb = 0.27
    simulated = diode_op(current, vsb, tmp_path)
    looked_up = table.diode_vgs("tt", "nfet", W, L, current, vsb)
    assert looked_up == pytest.approx(simulated, rel=0.005, abs=1e-3)


def test_pnp_matches_single_run(table, tmp_path):
    looked_up = table.pnp("tt", PNP, 1e-9)
    simulated = pnp_op(looked_up["veb"], tmp_path)
    beta = (simulated["ie"] - simulated["ib"]) / simulated["ib"]
    assert simulated["ib"] == pytest.approx(1e-9, rel=0.03, abs=0)
    assert looked_up["ie"] == pytest.approx(simulated["ie"], rel=0.03, abs=0)
    assert looked_up["beta"] == pytest.approx(beta, rel=0.03)


# ------------------------------------------------------------------
# Lookups outside the tables
# ------------------------------------------------------------------
@pytest.mark.parametrize("method, arguments, message", [
    ("point", ("tt", "nfet", W, L, 1.9, 0.9, 0.0), "outside the swept range"),
    ("point", ("tt", "pfet", W, L, 0.5, 0.9, -0.1), "outside the swept range"),
    ("diode_vgs", ("tt", "nfet", W, L, 1e-9, -0.1), "VSB=-0.1 V lies outside"),
    ("diode_vgs", ("tt", "nfet", W, L, 1.0, 0.0), "above the swept current"),
    ("pnp", ("tt", PNP, 1e-13), "IB=1e-13 A lies outside"),
    ("pnp", ("tt", PNP, 1e-6), "IB=1e-06 A lies outside"),
], ids=["vgs-high", "vsb-negative", "diode-vsb-negative", "diode-current-high", "pnp-ib-low", "pnp-ib-high"])
def test_lookup_out_of_range(table, method, arguments, message):
    with pytest.raises(tables.TableError, match=message):
        getattr(table, method)(*arguments)


@pytest.mark.parametrize("method, arguments", [
    ("point", ("tt", "nfet", 1.0, 0.5, 0.4, 0.9, 0.0)),
    ("diode_vgs", ("tt", "nfet", 10.0, 2.0, 1e-9, 0.0)),
])
def test_unswept_geometry_names_the_swept_ones(table, method, arguments):
    with pytest.raises(tables.TableError, match="swept W/L: 10/1$"):
        getattr(table, method)(*arguments)


def test_unknown_device(table):
    with pytest.raises(tables.TableError, match="unknown device 'nmos'"):
        table.point("tt", "nmos", W, L, 0.4, 0.9, 0.0)
    with pytest.raises(tables.TableError, match="no pnp table for size 'W1p00L1p00'"):
        table.pnp("tt", "W1p00L1p00", 1e-9)


# ------------------------------------------------------------------
# Corner names
# ------------------------------------------------------------------
def test_unknown_corner(folder, table, tmp_path):
    with pytest.raises(tables.TableError, match="unknown corner 'nokit'"):
        tables.corner_deck("nokit")
    with pytest.raises(tables.TableError, match="unknown corner 'nokit'"):
        tables.Tables(folder, ["nokit"])
    with pytest.raises(tables.TableError, match="unknown corner 'nokit'"):
        tables.build(tmp_path, tmp_path / "run", ["nokit"])
    with pytest.raises(tables.TableError, match="unknown corner 'nokit'"):
        table.point("nokit", "nfet", W, L, 0.4, 0.9, 0.0)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("command", [["tables"], ["stack"], ["stack", "--check"]])
def test_command_refuses_unknown_corner(tmp_path, command):
    result = subprocess.run([sys.executable, "-m", "rungm.cli", "--root", str(tmp_path), *command, "--corner", "nokit"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1
    assert "unknown corner 'nokit'" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "build").exists()


def test_missing_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tables.TableError, match="PDK_ROOT is not set"):
        tables.corner_deck("tt")


# ------------------------------------------------------------------
# Damaged tables
# ------------------------------------------------------------------
def load_damaged(folder, tmp_path, kind, edit):
    """Tables of a copy of the fixture in which one file is edited."""
    for name in ("fet_tt.csv", "pnp_tt.csv"):
        shutil.copy(folder / name, tmp_path / name)
    path = tmp_path / f"{kind}_tt.csv"
    path.write_text(edit(path.read_text()))
    return tables.Tables(tmp_path, ["tt"])


def drop_lines(text, count=10):
    return "".join(text.splitlines(keepends=True)[:-count])


def cut_last_line(text):
    last = text.splitlines(keepends=True)[-1]
    return text[:len(text) - len(last) // 2]


def cut_last_figure(text):
    # the last value loses its final digit and stays a number
    return text[:-2]


def append_rows(text, count=5):
    return text + "".join(text.splitlines(keepends=True)[-count:])


def replace_field(text, column, value, row=100):
    lines = text.splitlines(keepends=True)
    fields = lines[row].rstrip("\n").split(",")
    fields[lines[1].rstrip("\n").split(",").index(column)] = value
    lines[row] = ",".join(fields) + "\n"
    return "".join(lines)


def drop_column(text, column):
    lines = text.splitlines()
    index = lines[1].split(",").index(column)
    kept = [lines[0]] + [",".join(field for number, field in enumerate(line.split(",")) if number != index)
                         for line in lines[1:]]
    return "\n".join(kept) + "\n"


@pytest.mark.parametrize("kind", ["fet", "pnp"])
@pytest.mark.parametrize("edit", [drop_lines, cut_last_line, cut_last_figure, append_rows])
def test_cut_or_lengthened_table(folder, tmp_path, kind, edit):
    with pytest.raises(tables.TableError, match=f"{kind}_tt.csv"):
        load_damaged(folder, tmp_path, kind, edit)


@pytest.mark.parametrize("kind, column, value", [
    ("fet", "id", "abc"),
    ("fet", "gm", "nan"),
    ("pnp", "ib", "abc"),
    ("pnp", "beta", "nan"),
])
def test_garbled_figure(folder, tmp_path, kind, column, value):
    with pytest.raises(tables.TableError, match="not a number"):
        load_damaged(folder, tmp_path, kind, lambda text: replace_field(text, column, value))


def test_missing_table(folder, tmp_path):
    shutil.copy(folder / "pnp_tt.csv", tmp_path)
    with pytest.raises(tables.TableError, match="fet_tt.csv: no table; run 'rungm tables' first"):
        tables.Tables(tmp_path, ["tt"])


def test_wrong_first_line(folder, tmp_path):
    with pytest.raises(tables.TableError, match="not a rungm table"):
        load_damaged(folder, tmp_path, "fet", lambda text: text.split("\n", 1)[1])


def test_missing_column(folder, tmp_path):
    with pytest.raises(tables.TableError, match="columns .* are not the table's"):
        load_damaged(folder, tmp_path, "fet", lambda text: drop_column(text, "cgg"))


# ------------------------------------------------------------------
# Corner and temperature of each row
# ------------------------------------------------------------------
def last_line(folder, kind):
    return len((folder / f"{kind}_tt.csv").read_text().splitlines())


def label_message(kind, line, label):
    return re.escape(f"{kind}_tt.csv, line {line}: a row of corner '{label}' in the table of tt")


@pytest.mark.parametrize("row", [2, 100, -1], ids=["first-row", "middle", "last-row"])
@pytest.mark.parametrize("label", ["nokit", "ss"])
@pytest.mark.parametrize("kind", ["fet", "pnp"])
def test_row_of_another_corner(folder, tmp_path, kind, label, row):
    # row indexes the file's lines, so the first row is line 3
    line = row + 1 if row >= 0 else last_line(folder, kind)
    with pytest.raises(tables.TableError, match=label_message(kind, line, label)):
        load_damaged(folder, tmp_path, kind, lambda text: replace_field(text, "corner", label, row))


def test_first_row_of_another_corner_is_named(folder, tmp_path):
    def edit(text):
        return replace_field(replace_field(text, "corner", "ss", 70), "corner", "nokit", 40)

    with pytest.raises(tables.TableError, match=label_message("fet", 41, "nokit")):
        load_damaged(folder, tmp_path, "fet", edit)


@pytest.mark.parametrize("value", ["85", "27.001", "26.999"])
@pytest.mark.parametrize("kind", ["fet", "pnp"])
def test_row_at_another_temperature(folder, tmp_path, kind, value):
    message = f"{kind}_tt.csv, line 101: a row at {float(value):g} C in the table of tt, which is at 27 C"
    with pytest.raises(tables.TableError, match=re.escape(message)):
        load_damaged(folder, tmp_path, kind, lambda text: replace_field(text, "temp", value))


def test_row_at_the_corner_temperature_loads(folder, tmp_path):
    table = load_damaged(folder, tmp_path, "fet", lambda text: replace_field(text, "temp", "27.0"))
    assert set(table.fets["tt"].temp) == {27.0}


def test_inserted_blank_line_fails(folder, tmp_path):
    def insert_blank(text):
        lines = text.splitlines(keepends=True)
        return "".join(lines[:100] + ["\n"] + lines[100:])

    with pytest.raises(tables.TableError, match="fet_tt.csv: .* rows where the table holds"):
        load_damaged(folder, tmp_path, "fet", insert_blank)


def copy_with_label(folder, project, kind, label):
    """Tables of tt under project/build/tables, one row of the kind's file labelled as another corner."""
    target = project / "build" / "tables"
    target.mkdir(parents=True)
    for name in ("fet_tt.csv", "pnp_tt.csv"):
        shutil.copy(folder / name, target / name)
    path = target / f"{kind}_tt.csv"
    path.write_text(replace_field(path.read_text(), "corner", label))
    return path


def rungm(project, *arguments):
    return subprocess.run([sys.executable, "-m", "rungm.cli", "--root", str(project), *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_stack_command_refuses_a_row_of_another_corner(folder, tmp_path):
    shutil.copytree(ROOT / "sizing", tmp_path / "sizing")
    path = copy_with_label(folder, tmp_path, "fet", "nokit")
    result = rungm(tmp_path, "stack", "--corner", "tt")
    assert result.returncode == 1
    assert result.stderr == f"rungm: {path}, line 101: a row of corner 'nokit' in the table of tt\n"


def test_status_names_a_row_of_another_corner(folder, tmp_path):
    path = copy_with_label(folder, tmp_path, "pnp", "ss")
    result = rungm(tmp_path, "tables", "--status", "--corner", "tt")
    assert result.returncode == 1
    assert result.stdout == f"rungm: {path}, line 101: a row of corner 'ss' in the table of tt\n"


# ------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------
VECTORS = ["v(g)", "i(vmxn0)"]


def test_wrdata_missing(tmp_path):
    with pytest.raises(tables.TableError, match="ngspice wrote no data"):
        tables.read_wrdata(tmp_path / "grid0.txt", VECTORS)


def test_wrdata_column_count(tmp_path):
    path = tmp_path / "grid0.txt"
    path.write_text(" v-sweep v(g) i(vmxn0) v(d)\n 0 0 1e-12 0.1\n 0.02 0.02 2e-12 0.1\n")
    with pytest.raises(tables.TableError, match="4 columns for 2 vectors"):
        tables.read_wrdata(path, VECTORS)


def test_wrdata_not_numeric(tmp_path):
    path = tmp_path / "grid0.txt"
    path.write_text(" v-sweep v(g) i(vmxn0)\n 0 0 1e-12\n 0.02 0.02 abc\n")
    with pytest.raises(tables.TableError, match="unreadable data"):
        tables.read_wrdata(path, VECTORS)
