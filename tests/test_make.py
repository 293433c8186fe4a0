# ------------------------------------------------------------------
# test_make.py    installed command, tool check and table rebuild
# ------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from rungm import corners, tables

ROOT  = Path(__file__).resolve().parent.parent
MAKE  = shutil.which("make")
TOOLS = ["ngspice", "magic", "netgen", "klayout", "signoff"]


def project_version():
    with open(ROOT / "pyproject.toml", "rb") as handle:
        return tomllib.load(handle)["project"]["version"]


# ------------------------------------------------------------------
# The rungm command runs this tree
# ------------------------------------------------------------------
def test_rungm_on_path_runs_this_tree(tmp_path):
    command = shutil.which("rungm")
    assert command is not None, "rungm is not on PATH; make setup installs it"
    result = subprocess.run([command, "--version"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    match = re.fullmatch(r"rungm (\S+) \((.+)\)\n", result.stdout)
    assert match, result.stdout
    assert Path(match.group(2)) == (ROOT / "rungm").resolve()
    assert match.group(1) == project_version()


def test_version_names_the_package_folder(tmp_path):
    package = tmp_path / "copy" / "rungm"
    shutil.copytree(ROOT / "rungm", package, ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run([sys.executable, "-m", "rungm.cli", "--version"], cwd=package.parent,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"rungm {project_version()} ({package.resolve()})\n"


def machine_rungm():
    """Folder of the rungm that the machine's Python imports, or its error."""
    base = os.environ.get("BASE_PYTHON", "python3")
    path = os.pathsep.join(folder for folder in os.environ["PATH"].split(os.pathsep)
                           if Path(folder).resolve() != Path(sys.executable).parent.resolve())
    result = subprocess.run([base, "-c", "import os, rungm; print(os.path.realpath(rungm.__path__[0]))"],
                            cwd="/", env={**os.environ, "PATH": path}, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout.strip()


def command_folder(command):
    result = subprocess.run([str(command), "--version"], cwd="/", capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return re.fullmatch(r"rungm \S+ \((.+)\)\n", result.stdout).group(1)


def test_setup_in_a_second_clone_leaves_the_others_alone(tmp_path):
    this_command = shutil.which("rungm")
    assert this_command is not None
    this_before = command_folder(this_command)
    machine_before = machine_rungm()

    clone = tmp_path / "second"
    clone.mkdir()
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, clone / name)
    shutil.copytree(ROOT / "rungm", clone / "rungm", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run([MAKE, "--no-print-directory", "-C", str(clone), "setup"],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr

    assert command_folder(clone / ".venv" / "bin" / "rungm") == str((clone / "rungm").resolve())
    assert command_folder(this_command) == this_before
    assert machine_rungm() == machine_before


def test_package_build_stays_out_of_the_flow_folder():
    left = [path.name for path in (ROOT / "build").glob("*") if path.name == "lib" or path.name.startswith("bdist.")]
    assert left == []


# ------------------------------------------------------------------
# Tools and the kit, checked before anything runs
# ------------------------------------------------------------------
def stand_ins(folder, tools):
    folder.mkdir()
    for tool in tools:
        path = folder / tool
        path.write_text("#!/bin/sh\nexit 0\n")
        path.chmod(0o755)
    return folder


def make_tools(folder, **environment):
    env = {"PATH": str(folder), "PDK_ROOT": os.environ.get("PDK_ROOT", ""), "PDK": "sky130A", **environment}
    env = {name: value for name, value in env.items() if value is not None}
    return subprocess.run([MAKE, "--no-print-directory", "-C", str(ROOT), "tools"], env=env,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("missing", TOOLS)
def test_missing_tool_stops_make_with_one_line(tmp_path, missing):
    result = make_tools(stand_ins(tmp_path / "bin", [tool for tool in TOOLS if tool != missing]))
    assert result.returncode != 0
    assert result.stdout == f"make: {missing} is not on PATH\n"


def test_unset_kit_root_stops_make(tmp_path):
    result = make_tools(stand_ins(tmp_path / "bin", TOOLS), PDK_ROOT=None)
    assert result.returncode != 0
    assert result.stdout.startswith("make: PDK_ROOT is not set")


def test_unknown_kit_stops_make(tmp_path):
    result = make_tools(stand_ins(tmp_path / "bin", TOOLS), PDK="nokit")
    assert result.returncode != 0
    assert result.stdout == f"make: no nokit kit under {os.environ['PDK_ROOT']}\n"


def test_every_tool_present_passes(tmp_path):
    result = make_tools(stand_ins(tmp_path / "bin", TOOLS))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("goal", ["test", "all", "tables", "check-stack", "layout", "netlist", "pytest", "signoff"])
def test_the_tool_check_comes_first(goal):
    # -W takes pyproject.toml as new, as in a fresh clone, so the install is planned too
    result = subprocess.run([MAKE, "--no-print-directory", "-n", "-W", "pyproject.toml", "-C", str(ROOT), goal],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines and lines[0].startswith("for tool in ngspice magic netgen klayout signoff")
    assert any("pip install" in line for line in lines[1:])


# ------------------------------------------------------------------
# A missing or cut table is made again
# ------------------------------------------------------------------
def write_table(path, columns, corner):
    """A one-row table in the form rungm writes, which the reader accepts."""
    words = {"corner": corner, "temp": f"{corners.CORNERS[corner][1]}", "device": "nfet", "sweep": "grid"}
    row = [words.get(column, "1") for column in columns]
    path.write_text(f"# rungm tables: 1 rows\n{','.join(columns)}\n{','.join(row)}\n")


@pytest.fixture
def project(tmp_path):
    """A copy of the package and Makefile whose tables are complete and newer than their sources."""
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    shutil.copytree(ROOT / "rungm", tmp_path / "rungm", ignore=shutil.ignore_patterns("__pycache__"))
    folder = tmp_path / "build" / "tables"
    folder.mkdir(parents=True)
    for corner in corners.CORNERS:
        write_table(tables.fet_path(folder, corner), tables.FET_COLUMNS, corner)
        write_table(tables.pnp_path(folder, corner), tables.PNP_COLUMNS, corner)
    for stamp in ("build/.setup", "build/tables/.done"):
        (tmp_path / stamp).touch()
    assert tables.problems(folder) == []
    return tmp_path


def planned(project):
    """The table command that a dry run of make tables would run, if any."""
    installed = (project / "rungm").resolve()

    # the copy has no virtual environment of its own, so this one stands in
    result = subprocess.run([MAKE, "--no-print-directory", "-n", "-C", str(project), "tables", f"INSTALLED={installed}",
                             f"PYTHON={sys.executable}"],
                            cwd=project, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return [line for line in result.stdout.splitlines() if "-m rungm.cli tables" in line]


def test_complete_tables_are_kept(project):
    assert planned(project) == []


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
@pytest.mark.parametrize("kind", ["fet", "pnp"])
def test_missing_table_is_made_again(project, corner, kind):
    (project / "build" / "tables" / f"{kind}_{corner}.csv").unlink()
    assert len(planned(project)) == 1


def cut_inside_the_last_line(text):
    return text[:-3]


def cut_after_the_header(text):
    return "".join(text.splitlines(keepends=True)[:2])


@pytest.mark.parametrize("kind", ["fet", "pnp"])
@pytest.mark.parametrize("cut", [cut_inside_the_last_line, cut_after_the_header])
def test_cut_table_is_made_again(project, kind, cut):
    path = project / "build" / "tables" / f"{kind}_ss.csv"
    path.write_text(cut(path.read_text()))
    assert len(planned(project)) == 1


def status(project, *extra):
    return subprocess.run([sys.executable, "-m", "rungm.cli", "--root", str(project), "tables", "--status", *extra],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_status_of_complete_tables(project):
    result = status(project)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "rungm: tables of tt, ss, ff, ff_hot complete\n"


def test_status_names_each_damaged_table(project):
    folder = project / "build" / "tables"
    (folder / "fet_tt.csv").unlink()
    (folder / "pnp_ff_hot.csv").write_text(cut_inside_the_last_line((folder / "pnp_ff_hot.csv").read_text()))
    result = status(project)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    assert "fet_tt.csv: no table" in lines[0]
    assert "pnp_ff_hot.csv: the last line is cut" in lines[1]
    assert status(project, "--corner", "ss").returncode == 0


def test_status_refuses_a_plot_and_an_unknown_corner(project):
    for extra, message in ((["--plot"], "takes no --plot"), (["--corner", "nokit"], "unknown corner 'nokit'")):
        result = status(project, *extra)
        assert result.returncode == 1
        assert message in result.stderr
