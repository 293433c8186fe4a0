# ------------------------------------------------------------------
# test_measure.py    transfer line fit
# ------------------------------------------------------------------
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
# figures against the limits
# ------------------------------------------------------------------
@pytest.mark.parametrize("slope, inside", [(260.5, False), (259.5, True), (119.5, False), (120.5, True)])
def test_slope_near_limits(tmp_path, slope, inside):
    row = spec_row("slope")
    figures = measure.transfer(write_transfer(tmp_path / "transfer.dat", slope))
    assert figures["slope_mv_dec"] == pytest.approx(slope, abs=1e-3)
    assert bool(row["min"] <= figures["slope_mv_dec"] <= row["max"]) is inside


@pytest.mark.parametrize("largest, inside", [(25.2, False), (24.8, True)])
def test_conformity_near_limit(tmp_path, largest, inside):
    row = spec_row("conformity")
    pattern = [0, 1, 3, 2, -1, 0, 2, -2, 1, 0]
    residuals = orthogonal_residuals(pattern, largest)
    figures = measure.transfer(write_transfer(tmp_path / "transfer.dat", 200.0, residuals))
    assert figures["conformity_mv"] == pytest.approx(largest, abs=1e-3)
    assert figures["slope_mv_dec"] == pytest.approx(200.0, abs=1e-3)
    assert bool(figures["conformity_mv"] <= row["max"]) is inside


# ------------------------------------------------------------------
# largest residual in either sense and order
# ------------------------------------------------------------------
@pytest.mark.parametrize("pattern", [
    [0, 9, 0, 0, -4, 0, 0, 0, 0, 0],
    [0, -9, 0, 0, 4, 0, 0, 0, 0, 0],
    [0, 0, 0, 0, 0, -4, 0, 0, 9, 0],
    [0, 0, 0, 0, 0, 4, 0, 0, -9, 0],
])
def test_largest_residual_wins(tmp_path, pattern):
    residuals = orthogonal_residuals(pattern, 12.0)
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
# one bench run against a hand calculation
# ------------------------------------------------------------------
def test_tt_points_against_hand_calculation():
    # tests/cases/transfer_tt.dat is the transfer bench's own output at
    # tt on the schematic.  By hand from its end points, OUT rises from
    # 0.401803 V at 10 pA to 1.02394 V at 10 nA, (1.02394 - 0.401803) / 3
    # = 207.38 mV/decade.  The curve bends only slightly, so the fit must
    # lie within 1% of that chord.
    figures = measure.transfer(CASES / "transfer_tt.dat")
    assert figures["slope_mv_dec"] == pytest.approx(207.38, rel=0.01)

    # The same fit written with integer point weights: the points sit k/3
    # decades above 10 pA, sum((k - 4.5)^2) = 82.5.
    volts = [float(line.split()[1]) for line in (CASES / "transfer_tt.dat").read_text().splitlines()]
    per_point = sum((k - 4.5) * v for k, v in enumerate(volts)) / 82.5
    intercept = sum(volts) / 10 - per_point * 4.5
    largest = max(abs(v - (intercept + per_point * k)) for k, v in enumerate(volts))
    assert figures["slope_mv_dec"] == pytest.approx(3e3 * per_point, rel=1e-4)
    assert figures["conformity_mv"] == pytest.approx(1e3 * largest, rel=1e-4)
