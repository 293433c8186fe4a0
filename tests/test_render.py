# ------------------------------------------------------------------
# test_render.py    sizing file and netlist rendering
# ------------------------------------------------------------------
import re
import shutil
from pathlib import Path

import pytest

from rungm import cli, render

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def project(tmp_path):
    for folder in ("templates", "sizing"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def test_receptor_netlist_follows_sizing(project):
    cli.netlist(project, project / "build")
    text = (project / "build" / "cells" / "receptor.spice").read_text()
    assert re.search(r"^\.subckt receptor VDD VSS OUT PHOTO IBIAS$", text, re.M)
    sizing = render.load_sizing(project / "sizing" / "receptor.toml")
    for name, device in sizing["fet"].items():
        line = re.search(rf"^X{name} .*$", text, re.M).group(0)
        assert f"sky130_fd_pr__{device['type']}_01v8" in line
        assert f"W={device['w']}" in line and f"L={device['l']}" in line
    assert re.search(r"^XQ1 VSS PHOTO e sky130_fd_pr__pnp_05v5_W0p68L0p68$", text, re.M)
    assert " m=" not in text.lower()


def test_stack_and_mirror_wiring(project):
    cli.netlist(project, project / "build")
    text = (project / "build" / "cells" / "receptor.spice").read_text()
    assert re.search(r"^XMN2 OUT OUT mid VSS ", text, re.M)
    assert re.search(r"^XMN1 mid mid VSS VSS ", text, re.M)
    assert re.search(r"^XMPE e g VDD VDD ", text, re.M)
    assert re.search(r"^XMPA OUT g VDD VDD ", text, re.M)


def test_missing_sizing_file(project):
    (project / "sizing" / "receptor.toml").unlink()
    with pytest.raises(render.SizingError, match="not found"):
        cli.netlist(project, project / "build")


def test_garbled_sizing_file(project):
    path = project / "sizing" / "receptor.toml"
    path.write_text(path.read_text().replace("w    = 10.0", "w    = 10.0.0", 1))
    with pytest.raises(render.SizingError, match="receptor.toml"):
        cli.netlist(project, project / "build")


@pytest.mark.parametrize("old, new, message", [
    ('type = "nfet"', 'type = "nokit"', "has type"),
    ("l    = 1.0", "l    = 0.0", "not positive"),
    ("ibias_na = 20", "bias = 20", "no 'ibias_na'"),
])
def test_bad_sizing_entries(project, old, new, message):
    path = project / "sizing" / "receptor.toml"
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(render.SizingError, match=message):
        cli.netlist(project, project / "build")


def test_command_reports_bad_sizing(project, capsys):
    (project / "sizing" / "receptor.toml").write_text("[pnp\n")
    assert cli.main(["--root", str(project), "netlist"]) == 1
    assert "receptor.toml" in capsys.readouterr().err


def test_wrong_kit_name(project, monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert cli.main(["--root", str(project), "layout"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_layout_script_follows_sizing(project):
    context = cli.sizing_context(project)
    script = render.render("layout/receptor.tcl.j2", project / "receptor.tcl", project, **context)
    text = script.read_text()
    for name, device in context["fet_sizes"].items():
        assert re.search(rf"^set size\({name}\)\s+\[list {device['type']} {device['w']} {device['l']}\]$", text, re.M)
    assert "magic::gencell sky130::$pnp_device XQ1" in text
    assert "gds write" in text


def test_missing_layout_template(project, capsys):
    (project / "templates" / "layout" / "receptor.tcl.j2").unlink()
    assert cli.main(["--root", str(project), "layout"]) == 1
    assert "receptor.tcl.j2" in capsys.readouterr().err


def test_failed_magic_run_leaves_no_stale_layout(project, capsys):
    gds = project / "build" / "gds" / "receptor.gds"
    gds.parent.mkdir(parents=True)
    gds.write_text("left from an earlier run")
    path = project / "templates" / "layout" / "receptor.tcl.j2"
    path.write_text(path.read_text().replace("gds write ../gds/receptor.gds", "quit -noprompt"))
    assert cli.main(["--root", str(project), "layout"]) == 1
    assert "Magic failed" in capsys.readouterr().err
    assert not gds.exists()
