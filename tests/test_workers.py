# ------------------------------------------------------------------
# test_workers.py    concurrent ngspice runs of tables, stack and verify
# ------------------------------------------------------------------
import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from rungm import cli, render, stack, tables, verify

ROOT   = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"

# Each stand-in run holds this long between its start and end notes, so
# that runs on two workers overlap.
HOLD = 0.3

# small table sweeps, as in test_tables.py
SWEEPS = {
    "WIDTHS":    (10.0,),
    "LENGTHS":   (1.0,),
    "GRID_VDS":  (0.1, 0.9),
    "GRID_VSB":  (0.0, 0.4, 0.2),
    "DIODE_VSB": (0.0, 0.3, 0.05),
}

THREE_CORNERS = ["tt", "ss", "ff"]


# ------------------------------------------------------------------
# Stand-in ngspice
# ------------------------------------------------------------------
def install(folder, text, log, monkeypatch):
    """Stand-in ngspice on PATH, noting its runs in log."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("RUNGM_STAND_IN_LOG", str(log))
    return path


def stack_stand_in(outputs):
    """Shell stand-in that prints the lines of the corner named in the deck title."""
    script = ["#!/bin/sh", 'echo "start $(date +%s%N) $(pwd)" >> "$RUNGM_STAND_IN_LOG"', f"sleep {HOLD}",
              'case "$(head -n 1 "$2")" in']
    for corner, lines in outputs.items():
        script += [f'"* stack sweep at {corner}")', "cat <<'EOF'", *lines, "EOF", ";;"]
    script += ["esac", 'echo "end $(date +%s%N) $(pwd)" >> "$RUNGM_STAND_IN_LOG"']
    return "\n".join(script) + "\n"


# Writes every wrdata file of a table deck, the bias vectors on their
# sweeps and every device figure at 1e-9.
TABLE_STAND_IN = f"""#!{sys.executable}
import os
import sys
import time

import numpy as np


def note(kind):
    with open(os.environ["RUNGM_STAND_IN_LOG"], "a") as handle:
        handle.write(f"{{kind}} {{time.time_ns()}} {{os.getcwd()}}\\n")


def axis(start, stop, step):
    count = int(round((float(stop) - float(start)) / float(step))) + 1
    return np.round(float(start) + float(step) * np.arange(count), 6)


note("start")
time.sleep({HOLD})
vds = gain = 0.0
sweep = None
for line in open(sys.argv[2]):
    words = line.split()
    if words[:2] == ["alter", "vds"]:
        vds = float(words[2].split("=")[1])
    elif words[:2] == ["alter", "ediag"]:
        gain = float(words[2].split("=")[1])
    elif words[:1] == ["dc"]:
        sweep = words[1:]
    elif words[:1] == ["wrdata"]:
        if sweep[0] == "vgs":
            gate, body = (grid.ravel() for grid in np.meshgrid(axis(*sweep[1:4]), axis(*sweep[5:8])))
            known = {{"v(g)": gate, "v(sb)": body, "v(d)": vds + gain * gate}}
        else:
            known = {{"v(b)": axis(*sweep[1:4])}}
        points = len(next(iter(known.values())))
        columns = [known.get(name, np.full(points, 1e-9)) for name in words[2:]]
        with open(words[1], "w") as handle:
            handle.write(" v-sweep " + " ".join(words[2:]) + "\\n")
            np.savetxt(handle, np.column_stack([columns[0], *columns]))
note("end")
"""


def runs(log):
    """Most runs at once, and the folder of each run, from the stand-in's notes."""
    events = []
    for line in Path(log).read_text().splitlines():
        kind, stamp, folder = line.split(maxsplit=2)
        events.append((int(stamp), kind == "start", folder))
    starts = [folder for _, started, folder in events if started]
    assert len(starts) == len(events) - len(starts), "a stand-in run did not end"

    # an end and a start at one instant do not overlap
    running = most = 0
    for _, started, _ in sorted(events):
        running += 1 if started else -1
        most = max(most, running)
    return most, starts


@pytest.fixture
def cores(monkeypatch):
    """Sets the cores this process may use, as a count."""
    def use(count):
        monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(count)))
    return use


# ------------------------------------------------------------------
# Worker count
# ------------------------------------------------------------------
def test_default_is_the_usable_cores(cores):
    cores(3)
    assert tables.worker_count(8) == 3
    assert tables.worker_count(2) == 2
    cores(1)
    assert tables.worker_count(8) == 1


def test_request_is_kept_up_to_the_jobs(cores):
    cores(2)
    assert tables.worker_count(4, 3) == 3
    assert tables.worker_count(4, 1) == 1
    assert tables.worker_count(4, 5) == 4


@pytest.mark.parametrize("requested", [0, -1, 1.5, "2", True])
def test_bad_request_fails(requested):
    with pytest.raises(ValueError, match="not a positive whole number"):
        tables.worker_count(4, requested)


# ------------------------------------------------------------------
# rungm tables
# ------------------------------------------------------------------
@pytest.fixture
def table_runs(tmp_path, monkeypatch):
    """Builds small tables with the stand-in, and returns the most runs at once and their folders."""
    for name, value in SWEEPS.items():
        monkeypatch.setattr(tables, name, value)
    log = tmp_path / "runs.log"
    install(tmp_path / "bin", TABLE_STAND_IN, log, monkeypatch)

    def build(corner_names, workers=None):
        tables.build(tmp_path / "tables", tmp_path / "run", corner_names, workers)
        assert tables.problems(tmp_path / "tables", corner_names) == []
        return runs(log)
    return build


def test_tables_one_corner_at_a_time(table_runs, tmp_path, cores):
    cores(4)
    most, folders = table_runs(THREE_CORNERS, 1)
    assert most == 1
    assert sorted(folders) == sorted(str(tmp_path / "run" / corner) for corner in THREE_CORNERS)


def test_tables_default_runs_one_corner_a_core(table_runs, cores):
    cores(2)
    most, folders = table_runs(THREE_CORNERS)
    assert most == 2
    assert len(set(folders)) == 3


def test_tables_refuse_a_corner_named_twice(table_runs, tmp_path):
    with pytest.raises(tables.TableError, match="corner tt named more than once"):
        table_runs(["tt", "ss", "tt"])
    assert not (tmp_path / "runs.log").exists()


# ------------------------------------------------------------------
# Stack check
# ------------------------------------------------------------------
SIZING = {"fet": {"MN1": {"type": "nfet", "w": 10, "l": 1}, "MN2": {"type": "nfet", "w": 10, "l": 1}}}
NETLIST = """\
XMN2 OUT OUT mid VSS sky130_fd_pr__nfet_01v8 W=10 L=1
XMN1 mid mid VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1
"""


class FlatTables:
    """Stand-in tables: V1 of 0.3 V and V2 of 0.7 V at every corner and current."""

    def diode_vgs(self, corner, device, w, l, current, vsb):
        return 0.3 if vsb == 0 else 0.4


FLAT_LINES = [line for label, _ in stack.CHECK_CURRENTS for line in (f"v1_{label} = 3e-01", f"v2_{label} = 7e-01")]


def check_runs(tmp_path, monkeypatch, corner_names, workers=None):
    log = tmp_path / "runs.log"
    install(tmp_path / "bin", stack_stand_in({corner: FLAT_LINES for corner in corner_names}), log, monkeypatch)
    (judged, _), _ = stack.check(FlatTables(), SIZING, NETLIST, tmp_path / "run", corner_names, workers=workers)
    assert len(judged) == 3 * len(corner_names) and not any(row["fails"] for row in judged)
    return runs(log)


def test_stack_check_one_corner_at_a_time(tmp_path, monkeypatch, cores):
    cores(4)
    most, folders = check_runs(tmp_path, monkeypatch, THREE_CORNERS, 1)
    assert most == 1
    assert sorted(folders) == sorted(str(tmp_path / "run" / corner) for corner in THREE_CORNERS)


def test_stack_check_default_runs_one_corner_a_core(tmp_path, monkeypatch, cores):
    cores(2)
    most, folders = check_runs(tmp_path, monkeypatch, THREE_CORNERS)
    assert most == 2
    assert len(set(folders)) == 3


def test_stack_check_refuses_a_corner_named_twice(tmp_path, monkeypatch):
    with pytest.raises(stack.StackError, match="corner ss named more than once"):
        check_runs(tmp_path, monkeypatch, ["ss", "tt", "ss"])
    assert not (tmp_path / "runs.log").exists()


# ------------------------------------------------------------------
# rungm command
# ------------------------------------------------------------------
COMMANDS = [["tables"], ["stack", "--check"], ["verify", "ota"]]


@pytest.mark.parametrize("value, message", [
    ("0", "0 is not a positive number of workers"),
    ("-1", "-1 is not a positive number of workers"),
    ("abc", "'abc' is not a whole number"),
    ("1.5", "'1.5' is not a whole number"),
    ("", "'' is not a whole number"),
])
@pytest.mark.parametrize("command", COMMANDS, ids=[words[0] for words in COMMANDS])
def test_bad_worker_count_is_refused(tmp_path, capsys, command, value, message):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--root", str(tmp_path), *command, f"--workers={value}"])
    assert stop.value.code == 2
    assert f"argument --workers: {message}" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("command, message", [
    (["tables", "--status"], "--status builds nothing, so it takes no --workers"),
    (["stack"], "--workers sets the ngspice runs of --check, so it needs --check"),
])
def test_workers_without_runs_is_refused(tmp_path, capsys, command, message):
    assert cli.main(["--root", str(tmp_path), *command, "--workers", "2"]) == 1
    assert capsys.readouterr().err == f"rungm: {message}\n"


@pytest.fixture
def recorded(monkeypatch):
    """The worker counts that tables.build and verify.ota are called with, in place of their runs."""
    counts = []

    def build(folder, run_root, corner_names, workers):
        counts.append(workers)
        return {corner: 0.0 for corner in corner_names}

    def ota(root, build, corner_names, workers):
        counts.append(workers)
        return True

    monkeypatch.setattr(tables, "build", build)
    monkeypatch.setattr(verify, "ota", ota)
    return counts


@pytest.mark.parametrize("command", [["tables"], ["verify", "ota"]], ids=["tables", "verify"])
@pytest.mark.parametrize("extra, usable, count", [
    ([], 3, 3),
    ([], 8, 4),
    (["--corner", "tt"], 3, 1),
    (["--workers", "2"], 3, 2),
    (["--workers", "1"], 8, 1),
    (["--workers", "6"], 1, 4),
], ids=["default", "default-past-the-corners", "default-one-corner", "two", "one", "past-the-corners"])
def test_command_passes_the_worker_count(tmp_path, capsys, recorded, cores, command, extra, usable, count):
    cores(usable)
    assert cli.main(["--root", str(tmp_path), *command, *extra]) == 0
    assert recorded == [count]
    assert f"rungm: {count} corner{'' if count == 1 else 's'} at a time\n" in capsys.readouterr().out


@pytest.fixture(scope="module")
def model_lines():
    """What ngspice would print for the stack check at three corners, taken from the tables' own model."""
    table = tables.Tables(TABLES, THREE_CORNERS)
    lower, upper = stack.sizes(render.load_sizing(ROOT / "sizing" / "receptor.toml"))
    outputs = {}
    for corner in THREE_CORNERS:
        outputs[corner] = []
        for label, current in stack.CHECK_CURRENTS:
            v1, v2 = stack.voltages(table, corner, lower, upper, current)
            outputs[corner] += [f"v1_{label} = {v1:.6e}", f"v2_{label} = {v2:.6e}"]
    return outputs


@pytest.fixture
def project(tmp_path, monkeypatch, model_lines):
    """Sizing and templates of the tree, its tables, and the stand-in for the stack check on PATH."""
    project = tmp_path / "project"
    for folder in ("sizing", "templates"):
        shutil.copytree(ROOT / folder, project / folder)
    (project / "build").mkdir()
    (project / "build" / "tables").symlink_to(TABLES)
    install(tmp_path / "bin", stack_stand_in(model_lines), tmp_path / "runs.log", monkeypatch)
    return project


def stack_folders(project, corner_names):
    return sorted(str(project / "build" / "stack" / "check" / corner) for corner in corner_names)


def test_stack_command_runs_as_many_as_asked(project, capsys, cores):
    cores(4)
    arguments = ["--root", str(project), "stack", "--check", "--workers", "2"]
    assert cli.main(arguments + [word for corner in THREE_CORNERS for word in ("--corner", corner)]) == 0
    output = capsys.readouterr().out.splitlines()
    assert "rungm: 2 corners at a time" in output and output[-1] == "stack: PASS"
    most, folders = runs(project.parent / "runs.log")
    assert most == 2
    assert sorted(folders) == stack_folders(project, THREE_CORNERS)


def test_stack_command_runs_a_repeated_corner_once(project, capsys):
    arguments = ["--root", str(project), "stack", "--check", "--corner", "tt", "--corner", "tt", "--workers", "2"]
    assert cli.main(arguments) == 0
    assert "rungm: 1 corner at a time" in capsys.readouterr().out.splitlines()
    assert runs(project.parent / "runs.log") == (1, stack_folders(project, ["tt"]))


def test_stack_command_default_on_one_core(project):
    # a fresh process on one core, which the default must see
    core = min(os.sched_getaffinity(0))
    command = ["taskset", "-c", str(core), sys.executable, "-m", "rungm.cli", "--root", str(project),
               "stack", "--check", "--corner", "tt", "--corner", "ss"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    output = result.stdout.splitlines()
    assert "rungm: 1 corner at a time" in output and output[-1] == "stack: PASS"
    most, folders = runs(project.parent / "runs.log")
    assert most == 1
    assert sorted(folders) == stack_folders(project, ["tt", "ss"])
