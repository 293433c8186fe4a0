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


# ------------------------------------------------------------------
# Sizing checks through the command
# ------------------------------------------------------------------
COMMANDS = ("netlist", "layout")

W0P68 = 'Q1 = "sky130_fd_pr__pnp_05v5_W0p68L0p68"'

MBD = """[fet.MBD]
type = "nfet"
w    = 2.0
l    = 2.0
"""


def edit_sizing(project, old, new):
    path = project / "sizing" / "receptor.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def written_files(project):
    return [path for path in (project / "build").rglob("*") if path.is_file()]


# The first "w    = 10.0" is MN2, "l    = 0.5" MD1, "w    = 1.0" MD1,
# "l    = 4.0" MNR and "w    = 2.0" MPE.
BAD_SIZINGS = [
    pytest.param("w    = 10.0", 'w    = "10"', "fet MN2 has w = '10', which is not a number", id="w-string"),
    pytest.param("l    = 0.5", 'l    = "0.5"', "fet MD1 has l = '0.5', which is not a number", id="l-string"),
    pytest.param("w    = 1.0", "w    = true", "fet MD1 has w = true, which is not a number", id="w-bool"),
    pytest.param("l    = 4.0", "l    = nan", "fet MNR has l = nan, which is not a number", id="l-nan"),
    pytest.param("w    = 2.0", "w    = inf", "fet MPE has w = inf, which is not a number", id="w-inf"),
    pytest.param("w    = 10.0", "w    = 0", "fet MN2 has w = 0, which is not positive", id="w-zero"),
    pytest.param("w    = 10.0", "w    = 0.419", "fet MN2 has w = 0.419 um, below the kit's least w of 0.42 um",
                 id="w-below-least"),
    pytest.param("l    = 1.0", "l    = 0.149", "fet MN2 has l = 0.149 um, below the kit's least l of 0.15 um",
                 id="l-below-least"),

    pytest.param("ibias_na = 20", "ibias_na = -20", "ibias_na is -20, not a positive", id="ibias-negative"),
    pytest.param("ibias_na = 20", "ibias_na = 0", "ibias_na is 0, not a positive", id="ibias-zero"),
    pytest.param("ibias_na = 20", 'ibias_na = "20"', "ibias_na is '20', not a positive", id="ibias-string"),
    pytest.param("ibias_na = 20", "ibias_na = true", "ibias_na is true, not a positive", id="ibias-bool"),
    pytest.param("ibias_na = 20", "ibias_na = nan", "ibias_na is nan, not a positive", id="ibias-nan"),

    pytest.param("ibias_na = 20", "ibias_na = 20\nvdd = 1.8", "unknown key 'vdd' at top level", id="top-unknown"),
    pytest.param(W0P68, W0P68 + "\nmult = 2", "pnp 'mult' is not a device", id="pnp-unknown"),
    pytest.param(W0P68, W0P68 + "\n" + W0P68.replace("Q1", "Q2"), "pnp 'Q2' is not a device", id="pnp-second"),
    pytest.param(W0P68, "", "pnp has no 'Q1'", id="pnp-no-q1"),
    pytest.param("[pnp]\n" + W0P68, W0P68.replace("Q1", "pnp"), "'pnp' is not a table", id="pnp-not-table"),
    pytest.param("w    = 10.0", "w    = 10.0\nnf   = 2", "fet MN2 has an unknown key 'nf'", id="fet-unknown-key"),
    pytest.param("[fet.MBD]", "[fet.nokit]", "fet 'nokit' is not a device of the receptor cell", id="fet-unknown"),
    pytest.param(MBD, "", "no entry for fet MBD", id="fet-missing"),
    pytest.param("w    = 10.0\n", "", "fet MN2 has no 'w'", id="fet-no-w"),
    pytest.param('type = "nfet"', 'type = "nokit"', "fet MN2 has type 'nokit', not nfet or pfet", id="fet-type"),
]

PNP_ALLOWED = "use sky130_fd_pr__pnp_05v5_W0p68L0p68 or sky130_fd_pr__pnp_05v5_W3p40L3p40"

BAD_PNPS = [
    pytest.param('"sky130_fd_pr__pnp_05v5_nokit"', id="made-up"),
    pytest.param('"sky130_fd_pr__pnp_05v5_W0p68L0p68ar1x1"', id="model-only-ar1x1"),
    pytest.param('"sky130_fd_pr__pnp_05v5_W0p68L0p68par"', id="model-only-par"),
    pytest.param('"sky130_fd_pr__pnp_05v5_w0p68l0p68"', id="lower-case"),
    pytest.param("1", id="number"),
]


def refused(project, capsys, command):
    assert cli.main(["--root", str(project), command]) == 1
    lines = [line for line in capsys.readouterr().err.splitlines() if line.strip()]
    assert len(lines) == 1
    assert lines[0].startswith(f"rungm: {project / 'sizing' / 'receptor.toml'}: ")
    assert written_files(project) == []
    return lines[0]


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("old, new, message", BAD_SIZINGS)
def test_command_refuses_bad_sizing(project, capsys, command, old, new, message):
    edit_sizing(project, old, new)
    assert message in refused(project, capsys, command)


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("device", BAD_PNPS)
def test_command_refuses_pnp_magic_cannot_draw(project, capsys, command, device):
    edit_sizing(project, W0P68, f"Q1 = {device}")
    line = refused(project, capsys, command)
    assert "pnp Q1 is " in line
    assert line.endswith(PNP_ALLOWED)


@pytest.mark.parametrize("old, new, output, pattern", [
    ("ibias_na = 20", "ibias_na = 0.001", "benches/transfer.sp", r"^IBIAS\s+vdd\s+ibias\s+0\.001n$"),
    ("w    = 10.0", "w    = 10", "cells/receptor.spice", r"^XMN2 .* W=10 L=1\.0$"),
    ("l    = 1.0", "l    = 0.15", "cells/receptor.spice", r"^XMN2 .* W=10\.0 L=0\.15$"),
    ("w    = 10.0", "w    = 0.42", "cells/receptor.spice", r"^XMN2 .* W=0\.42 L=1\.0$"),
])
def test_netlist_takes_values_just_inside_limits(project, old, new, output, pattern):
    edit_sizing(project, old, new)
    cli.netlist(project, project / "build")
    assert re.search(pattern, (project / "build" / output).read_text(), re.M)


@pytest.mark.parametrize("device", ["sky130_fd_pr__pnp_05v5_W0p68L0p68", "sky130_fd_pr__pnp_05v5_W3p40L3p40"])
def test_both_drawn_pnps_render(project, capsys, device):
    edit_sizing(project, W0P68, f'Q1 = "{device}"')
    assert cli.main(["--root", str(project), "netlist"]) == 0
    assert re.search(rf"^XQ1 VSS PHOTO e {device}$",
                     (project / "build" / "cells" / "receptor.spice").read_text(), re.M)
    assert cli.main(["--root", str(project), "layout"]) == 0
    assert (project / "build" / "gds" / "receptor.gds").is_file()
    assert capsys.readouterr().err == ""


# ------------------------------------------------------------------
# OTA sizing and cell
# ------------------------------------------------------------------
def edit_ota(project, pattern, replacement):
    path = project / "sizing" / "ota.toml"
    text, count = re.subn(pattern, replacement, path.read_text(), count=1, flags=re.M | re.S)
    assert count == 1, pattern
    path.write_text(text)


def test_ota_netlist_follows_sizing(project):
    cli.netlist(project, project / "build")
    text = (project / "build" / "cells" / "ota.spice").read_text()
    assert re.search(r"^\.subckt ota VDD VSS INP INN OUTP OUTN VCM EN$", text, re.M)
    sizing = render.load_ota_sizing(project / "sizing" / "ota.toml")
    for name, device in sizing["fet"].items():
        lines = re.findall(rf"^X{name}(?:_\d+)? .*$", text, re.M)
        assert len(lines) == device["count"], name
        for line in lines:
            assert f"sky130_fd_pr__{device['type']}_01v8 W={device['w']} L={device['l']}" in line
    for name, resistor in sizing["res"].items():
        assert re.search(rf"^X{name} \S+ \S+ VSS sky130_fd_pr__res_{resistor['type']} L={resistor['l']}$", text, re.M)
    assert " m=" not in text.lower()


def test_ota_signal_path_wiring(project):
    cli.netlist(project, project / "build")
    text = (project / "build" / "cells" / "ota.spice").read_text()
    for wiring in (r"XMIP_\d+ sn INP tail VSS", r"XMIN_\d+ sp INN tail VSS", r"XMCNN_\d+ OUTN vcn sn VSS",
                   r"XMCNP_\d+ OUTP vcn sp VSS", r"XMLN_\d+ un cmfb VDD VDD", r"XMSA1_\d+ VDD OUTP sa1 VSS",
                   r"XMSA2_\d+ cmfb VCM sa2 VSS", r"XMSB1_\d+ VDD OUTN sb1 VSS", r"XMSB2_\d+ cmfb VCM sb2 VSS"):
        assert re.search(rf"^{wiring} ", text, re.M), wiring


def test_missing_ota_sizing(project):
    (project / "sizing" / "ota.toml").unlink()
    with pytest.raises(render.SizingError, match="ota.toml: sizing file not found"):
        cli.netlist(project, project / "build")


@pytest.mark.parametrize("pattern, replacement, message", [
    (r'\[fet\.MIP\]\ntype  = "nfet"', '[fet.MIP]\ntype  = "pfet"', "fet MIP has type 'pfet'"),
    (r'(\[fet\.MT\]\n.*?w     = )[\d.]+', r'\g<1>0.3', "fet MT has w = 0.3"),
    (r'(\[fet\.MT\]\n.*?count = )\d+', r'\g<1>0', "fet MT has a count of 0"),
    (r'(\[fet\.MT\]\n.*?count = )\d+', r'\g<1>2.5', "fet MT has a count of 2.5"),
    (r'(\[fet\.MT\]\n.*?l     = )1\.0', r'\g<1>"1"', "fet MT has l = '1'"),
    (r'(\[fet\.MIP\]\n.*?w     = )[\d.]+', r'\g<1>12.25', "MIP, MIN must be sized alike"),
    (r'(\[fet\.MSB2\]\n.*?count = )\d+', r'\g<1>99', "MSA1, MSA2, MSB1, MSB2 must be sized alike"),
    (r'(\[res\.RSB\]\n.*?l     = )', r'\g<1>1', "RSA, RSB must be sized alike"),
    (r'(\[res\.RB\]\n.*?l     = )[\d.]+', r'\g<1>0.2', "resistor RB has l = 0.2"),
    (r'(\[res\.RB\]\ntype  = )"xhigh_po_0p35"', r'\g<1>"nokit"', "resistor RB has type 'nokit'"),
    (r'\[fet\.MSI\]', '[fet.MXX]', "fet 'MXX' is not a device of the ota cell"),
    (r'\[res\.RX\]\ntype  = "xhigh_po_0p35"\nl     = [\d.]+\n', '', "no entry for resistor RX"),
    (r'\A', 'extra = 1\n', "unknown key 'extra'"),
])
def test_bad_ota_sizing(project, pattern, replacement, message):
    edit_ota(project, pattern, replacement)
    with pytest.raises(render.SizingError, match=re.escape(message)):
        cli.netlist(project, project / "build")


def test_garbled_ota_sizing(project, capsys):
    (project / "sizing" / "ota.toml").write_text("[fet.MIP\n")
    assert cli.main(["--root", str(project), "netlist"]) == 1
    assert "ota.toml" in capsys.readouterr().err
