# ------------------------------------------------------------------
# test_layout_caps.py    compensation capacitors in netlist and layout
# ------------------------------------------------------------------
import re
import shutil
from pathlib import Path

import pytest

from rungm import cli, render

ROOT = Path(__file__).resolve().parent.parent

CB_MIM = """
[cap.CB]
type  = "mim"
w     = 30.0
l     = 30.0
count = 3
"""

CG_NFET = """
[cap.CG]
type  = "nfet"
w     = 10.0
l     = 4.0
count = 1
"""

CG_MIM = """
[cap.CG]
type  = "mim"
w     = 10.0
l     = 10.0
count = 2
"""


@pytest.fixture
def project(tmp_path):
    for folder in ("templates", "sizing"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    sizing = tmp_path / "sizing" / "receptor.toml"
    sizing.write_text(re.sub(r"^\[cap\.\w+\]\n(?:[^\[\n].*\n|\n)*", "", sizing.read_text(), flags=re.M))
    return tmp_path


def add_caps(project, *entries):
    sizing = project / "sizing" / "receptor.toml"
    sizing.write_text(sizing.read_text() + "".join(entries))


def netlist_text(project):
    cli.netlist(project, project / "build")
    return (project / "build" / "cells" / "receptor.spice").read_text()


def cap_lines(text):
    return re.findall(r"^XC[BG]\d+ .*$", text, re.M)


# Netlist
def test_no_cap_entries_no_capacitors(project):
    text = netlist_text(project)
    assert cap_lines(text) == []
    script = render.render("layout/receptor.tcl.j2", project / "receptor.tcl", project,
                           **cli.sizing_context(project))
    assert "set capacitor(" not in script.read_text()


def test_mim_and_nfet_capacitors(project):
    add_caps(project, CB_MIM, CG_NFET)
    assert cap_lines(netlist_text(project)) == [
        "XCB0 PHOTO VSS sky130_fd_pr__cap_mim_m3_1 W=30.0 L=30.0",
        "XCB1 PHOTO VSS sky130_fd_pr__cap_mim_m3_1 W=30.0 L=30.0",
        "XCB2 PHOTO VSS sky130_fd_pr__cap_mim_m3_1 W=30.0 L=30.0",
        "XCG0 VSS g VSS VSS sky130_fd_pr__nfet_01v8 W=10.0 L=4.0",
    ]


def test_mirror_gate_mim_alone(project):
    add_caps(project, CG_MIM)
    text = netlist_text(project)
    assert cap_lines(text) == [
        "XCG0 g VSS sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0",
        "XCG1 g VSS sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0",
    ]
    assert " m=" not in text.lower()


def test_layout_script_lists_capacitors(project):
    add_caps(project, CB_MIM, CG_NFET)
    script = render.render("layout/receptor.tcl.j2", project / "receptor.tcl", project,
                           **cli.sizing_context(project))
    text = script.read_text()
    assert re.search(r"^set capacitor\(CB\)\s+\[list mim 30.0 30.0 3\]$", text, re.M)
    assert re.search(r"^set capacitor\(CG\)\s+\[list nfet 10.0 4.0 1\]$", text, re.M)


# Validation
@pytest.mark.parametrize("entry, message", [
    (CG_NFET.replace('"nfet"', '"nokit"'), "has type 'nokit'"),
    (CB_MIM.replace('"mim"', '"nfet"'), "CB has type 'nfet'"),
    (CB_MIM.replace("w     = 30.0", 'w     = "2"'), "w that is not a number"),
    (CG_NFET.replace("l     = 4.0", "l     = 0"), "l that is not positive"),
    (CB_MIM.replace("count = 3", "count = 0"), "count that is not a whole number"),
    (CB_MIM.replace("count = 3", "count = 1.5"), "count that is not a whole number"),
    (CB_MIM.replace("cap.CB", "cap.CX"), "cap CX is not one of CB, CG"),
    (CB_MIM.replace("count = 3", "cout  = 3"), "has no 'count'"),
    (CB_MIM + "side  = 2\n", "cap CB has an unknown key 'side'"),
    (CG_NFET.replace("w     = 10.0", "w     = 0.41"), "w >= 0.42"),
    (CB_MIM.replace("w     = 30.0", "w     = 31.0"), "2.0 to 30.0 um a side"),
    (CG_NFET.replace("l     = 4.0", "l     = 0.15"), "l >= 0.5"),
    (CG_NFET.replace("w     = 10.0\nl     = 4.0", "w     = 29.0\nl     = 29.0"), "both w and l"),
])
def test_bad_cap_entries(project, entry, message):
    add_caps(project, entry)
    with pytest.raises(render.SizingError, match=re.escape(message)):
        cli.netlist(project, project / "build")


def test_bad_cap_entry_is_one_line(project, capsys):
    add_caps(project, CB_MIM.replace("l     = 30.0", "l     = 0"))
    assert cli.main(["--root", str(project), "netlist"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "cap CB" in error


# Layout
def test_layout_with_both_capacitors(project):
    add_caps(project, CB_MIM, CG_NFET)
    [gds] = cli.layout(project, project / "build")
    assert gds.is_file() and gds.stat().st_size > 0
    assert b"sky130_fd_pr__cap_mim_m3_1" in gds.read_bytes()
    log = (project / "build" / "layout" / "receptor.log").read_text()
    assert "receptor Magic DRC errors 0" in log
