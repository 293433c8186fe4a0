# ------------------------------------------------------------------
# test_measure.py    transfer line fit and step overshoot
# ------------------------------------------------------------------
import importlib.util
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from rungm import measure

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "frontend.limits.toml"
CASES  = ROOT / "tests" / "cases"


def spec_row(name):
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row for row in rows if row["name"] == name)


def write_transfer(path, slope_mv, residuals_mv=None, offset=0.4):
    currents = measure.transfer_grid()
    decades = np.log10(currents / currents[0])
    voltages = offset + 1e-3 * slope_mv * decades
    if residuals_mv is not None:
        voltages = voltages + 1e-3 * np.asarray(residuals_mv)
    path.write_text("".join(f"{i:.6e} {v:.9f}\n" for i, v in zip(currents, voltages)))
    return path


def orthogonal_residuals(pattern, largest_mv):
    """Residuals that the fit line cannot absorb, scaled to a given largest magnitude."""
    decades = np.log10(measure.transfer_grid())
    basis = np.vstack([np.ones_like(decades), decades]).T
    pattern = np.asarray(pattern, dtype=float)
    pattern = pattern - basis @ np.linalg.lstsq(basis, pattern, rcond=None)[0]
    return pattern * largest_mv / np.max(np.abs(pattern))


# ------------------------------------------------------------------
# figures against the limits, as the command prints them
# ------------------------------------------------------------------
def command(path):
    done = subprocess.run([sys.executable, "-m", "rungm.measure", "transfer", str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    pairs = [line.split(" = ") for line in done.stdout.splitlines()]
    assert [name for name, _ in pairs] == ["slope_mv_dec", "conformity_mv"]
    return {name: float(value) for name, value in pairs}


def side(figure, limit):
    return "above" if figure > limit else "below" if figure < limit else "on"


def test_locked_transfer_limits():
    assert (spec_row("slope")["min"], spec_row("slope")["max"]) == (120, 260)
    assert spec_row("conformity")["max"] == 25
    assert "min" not in spec_row("conformity")


# The command prints four decimals, so a figure written 0.01 from a limit
# must come back within 1e-4 and on the side it was written.
@pytest.mark.parametrize("slope, bound, expected", [
    (260.01, "max", "above"), (259.99, "max", "below"),
    (119.99, "min", "below"), (120.01, "min", "above"),
])
def test_slope_near_limits(tmp_path, slope, bound, expected):
    figure = command(write_transfer(tmp_path / "transfer.dat", slope))["slope_mv_dec"]
    assert figure == pytest.approx(slope, abs=1e-4)
    assert side(figure, spec_row("slope")[bound]) == expected


@pytest.mark.parametrize("slope", [-200.0, -120.01])
def test_falling_output_fails_the_slope(tmp_path, slope):
    # OUT that falls with light is a reversed receptor and must not pass as its magnitude
    figure = command(write_transfer(tmp_path / "transfer.dat", slope, offset=1.2))["slope_mv_dec"]
    assert figure == pytest.approx(slope, abs=1e-4)
    assert side(figure, spec_row("slope")["min"]) == "below"


@pytest.mark.parametrize("largest, expected", [(25.01, "above"), (24.99, "below")])
@pytest.mark.parametrize("sign", [+1, -1])
def test_conformity_near_limit(tmp_path, largest, expected, sign):
    pattern = sign * np.array([0, 1, 3, 2, -1, 0, 2, -2, 1, 0])
    residuals = orthogonal_residuals(pattern, largest)
    figures = command(write_transfer(tmp_path / "transfer.dat", 200.0, residuals))
    assert figures["conformity_mv"] == pytest.approx(largest, abs=1e-4)
    assert figures["slope_mv_dec"] == pytest.approx(200.0, abs=1e-4)
    assert side(figures["conformity_mv"], spec_row("conformity")["max"]) == expected


# ------------------------------------------------------------------
# points off their grid
# ------------------------------------------------------------------
@pytest.mark.parametrize("index", [0, 9])
@pytest.mark.parametrize("sense", [+1, -1])
@pytest.mark.parametrize("share, accepted", [(0.9, True), (1.1, False)])
def test_grid_tolerance(tmp_path, index, sense, share, accepted):
    path = write_transfer(tmp_path / "transfer.dat", 200.0)
    lines = path.read_text().splitlines()
    current, volt = lines[index].split()
    moved = float(current) * (1.0 + sense * share * measure.GRID_TOLERANCE)
    lines[index] = f"{moved:.9e} {volt}"
    path.write_text("\n".join(lines) + "\n")
    if accepted:
        assert measure.transfer(path)["slope_mv_dec"] == pytest.approx(200.0, abs=0.5)
    else:
        with pytest.raises(measure.MeasureError, match=f"point at {moved:g} A"):
            measure.transfer(path)


# ------------------------------------------------------------------
# largest residual in either sense and order
# ------------------------------------------------------------------
@pytest.mark.parametrize("pattern", [
    [9, 0, 0, 0, -4, 0, 0, 0, 0, 0],
    [0, 9, 0, 0, -4, 0, 0, 0, 0, 0],
    [0, -9, 0, 0, 4, 0, 0, 0, 0, 0],
    [0, 0, -4, 0, 9, 0, 0, 0, 0, 0],
    [0, 0, 0, 0, 0, -9, 0, 4, 0, 0],
    [0, 0, 0, 0, 0, -4, 0, 0, 9, 0],
    [0, 0, 0, 0, 0, 4, 0, 0, -9, 0],
    [0, 0, 0, 0, 4, 0, 0, 0, 0, -9],
])
def test_largest_residual_wins(tmp_path, pattern):
    residuals = orthogonal_residuals(pattern, 12.0)
    assert np.argmax(np.abs(residuals)) == np.argmax(np.abs(pattern))
    figures = measure.transfer(write_transfer(tmp_path / "transfer.dat", 210.0, residuals))
    assert figures["conformity_mv"] == pytest.approx(np.max(np.abs(residuals)), abs=1e-4)
    assert figures["conformity_mv"] == pytest.approx(12.0, abs=1e-4)


# ------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------
def test_missing_point(tmp_path):
    path = write_transfer(tmp_path / "transfer.dat", 200.0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4] + lines[5:]) + "\n")
    with pytest.raises(measure.MeasureError, match="9 points"):
        measure.transfer(path)


def test_shifted_point(tmp_path):
    path = write_transfer(tmp_path / "transfer.dat", 200.0)
    lines = path.read_text().splitlines()
    lines[3] = "2.0e-10 " + lines[3].split()[1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="expected 1e-10"):
        measure.transfer(path)


@pytest.mark.parametrize("bad", ["1e-10 0.6x", "1e-10", "1e-10 0.6 0.7", "1e-10 nan"])
def test_garbled_line(tmp_path, bad):
    path = write_transfer(tmp_path / "transfer.dat", 200.0)
    lines = path.read_text().splitlines()
    lines[3] = bad
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match=":4:"):
        measure.transfer(path)


def test_missing_and_empty_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.transfer(tmp_path / "none.dat")
    (tmp_path / "empty.dat").write_text("\n")
    with pytest.raises(measure.MeasureError, match="no data"):
        measure.transfer(tmp_path / "empty.dat")


def test_command_fails_on_bad_input(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["transfer"]) == 1
    assert "not found" in capsys.readouterr().err
    assert measure.main(["nosuchbench"]) == 2


def test_command_prints_figures(tmp_path, capsys, monkeypatch):
    write_transfer(tmp_path / "transfer.dat", 230.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["transfer"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "slope_mv_dec = 230.0000"
    assert out[1].startswith("conformity_mv = 0.000")


# ------------------------------------------------------------------
# comment lines
# ------------------------------------------------------------------
@pytest.mark.parametrize("mark", ["*", "#", "  *"])
def test_comment_lines_are_skipped(tmp_path, mark):
    path = write_transfer(tmp_path / "transfer.dat", 230.0)
    lines = path.read_text().splitlines()
    lines = [f"{mark} generated for a test", *lines[:5], f"{mark} between points", *lines[5:]]
    path.write_text("\n".join(lines) + "\n")
    assert measure.transfer(path)["slope_mv_dec"] == pytest.approx(230.0, abs=2e-4)


def test_comment_after_a_number_fails(tmp_path):
    path = write_transfer(tmp_path / "transfer.dat", 230.0)
    lines = path.read_text().splitlines()
    lines[2] = lines[2] + " # third point"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match=":3: expected 2 numbers"):
        measure.transfer(path)


def test_comments_alone_are_no_data(tmp_path):
    path = tmp_path / "transfer.dat"
    path.write_text("* nothing\n# but comments\n")
    with pytest.raises(measure.MeasureError, match="no data"):
        measure.transfer(path)


# ------------------------------------------------------------------
# step overshoot
# ------------------------------------------------------------------
# a run from 0 to 170 us in 0.1 us with the step at 20 us, so the last
# tenth starts at 155 us and the last half at 95 us
STEP_TIME  = 20e-6
STEP_TIMES = np.arange(1701) * 1e-7
RUN_HEADER = " time            v(out)         "

# Up 10% past the step at 30 us, back to 0.95 at 40 us, and still
# creeping until it reaches the step at 155 us.  The last half would
# average 0.9896 of the step and read 11.16%.
SETTLES_LATE = [(0, 0), (20, 0), (30, 1.1), (40, 0.95), (155, 1.0), (170, 1.0)]

# Settled at 10 us from a start 1.25 steps low, so the first point would
# make a step of 2.25 and read 4.44%.
SETTLES_IN   = [(0, -1.25), (10, 0), (20, 0), (30, 1.1), (40, 1.0), (170, 1.0)]


def write_step(path, knots, size):
    """OUT at 0.5 V plus size times a piecewise-linear shape, knots in us and shares of the step."""
    at, share = zip(*knots)
    volts = 0.5 + size * np.interp(STEP_TIMES, 1e-6 * np.array(at), share)
    rows = [f" {time:.8e}  {volt:.8e} " for time, volt in zip(STEP_TIMES, volts)]
    path.write_text("\n".join([RUN_HEADER, *rows]) + "\n")
    return path


# 1.1 steps at the peak over a settled level of exactly one step
@pytest.mark.parametrize("knots", [SETTLES_LATE, SETTLES_IN], ids=["settles_late", "settles_in"])
@pytest.mark.parametrize("size", [8e-3, -8e-3])
def test_overshoot_by_hand(tmp_path, knots, size):
    path = write_step(tmp_path / "kick_step_1n.dat", knots, size)
    assert measure.overshoot(path, STEP_TIME) == pytest.approx(10.0, abs=1e-3)


# ------------------------------------------------------------------
# one bench run against a hand calculation
# ------------------------------------------------------------------
def case_points(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("*")]
    return [[float(field) for field in line.split()] for line in lines]


def load_generator():
    spec = importlib.util.spec_from_file_location("make_transfer_tt", CASES / "make_transfer_tt.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator


def test_case_is_a_fresh_run_of_the_bench(tmp_path):
    generator = load_generator()
    fresh = tmp_path / "transfer.dat"
    fresh.write_text(generator.simulate(tmp_path))
    assert case_points(fresh) == case_points(CASES / "transfer_tt.dat")
    assert (CASES / "transfer_tt.dat").read_text().startswith("* transfer_tt.dat ")


def test_generator_refuses_a_changed_design(tmp_path, monkeypatch):
    generator = load_generator()
    git = ["git", "-c", "user.name=test", "-c", "user.email=test@localhost"]
    for path in generator.SOURCES:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("committed\n")
    subprocess.run(git + ["init", "-q"], cwd=tmp_path, check=True)
    subprocess.run(git + ["add", "."], cwd=tmp_path, check=True)
    subprocess.run(git + ["commit", "-q", "-m", "design"], cwd=tmp_path, check=True)
    monkeypatch.setattr(generator, "ROOT", tmp_path)
    assert len(generator.commit()) == 7

    (tmp_path / "sizing" / "receptor.toml").write_text("changed\n")
    with pytest.raises(SystemExit, match="commit them first"):
        generator.commit()


def test_tt_points_against_hand_calculation():
    # By hand from the end points of the case, OUT rises from 0.397888 V
    # at 10 pA to 1.02399 V at 10 nA, (1.02399 - 0.397888) / 3 = 208.70
    # mV/decade.  The curve bends only slightly, so the fit must lie
    # within 1% of that chord.
    figures = measure.transfer(CASES / "transfer_tt.dat")
    assert figures["slope_mv_dec"] == pytest.approx(208.70, rel=0.01)

    # The same fit written with integer point weights: the points sit k/3
    # decades above 10 pA, sum((k - 4.5)^2) = 82.5.
    volts = [volt for _, volt in case_points(CASES / "transfer_tt.dat")]
    assert len(volts) == 10
    per_point = sum((k - 4.5) * v for k, v in enumerate(volts)) / 82.5
    intercept = sum(volts) / 10 - per_point * 4.5
    largest = max(abs(v - (intercept + per_point * k)) for k, v in enumerate(volts))
    assert figures["slope_mv_dec"] == pytest.approx(3e3 * per_point, rel=1e-4)
    assert figures["conformity_mv"] == pytest.approx(1e3 * largest, rel=1e-4)
