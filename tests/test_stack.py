# ------------------------------------------------------------------
# test_stack.py    stack model comparison, netlist reading and slope
# ------------------------------------------------------------------
import math
import os
import stat

import pytest

from rungm import corners, spice, stack

NETLIST = """\
.subckt receptor VDD VSS OUT PHOTO IBIAS
XMPA OUT g VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2
XMN2 OUT OUT mid VSS sky130_fd_pr__nfet_01v8
+ W=10 L=1
XMN1 mid mid VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1
.ends receptor
"""

SIZING = {"fet": {"MN1": {"type": "nfet", "w": 10, "l": 1}, "MN2": {"type": "nfet", "w": 10, "l": 1}}}


def row(corner, current, model, simulated):
    return {"corner": corner, "current": current, "model": model, "simulated": simulated}


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------
@pytest.mark.parametrize("ratio", [1.0201, 0.9799])
def test_error_just_past_two_percent_fails(ratio):
    judged, worst = stack.compare([row("tt", 1e-9, 0.5 * ratio, 0.5)])
    assert judged[0]["fails"]
    assert worst["error"] == pytest.approx(ratio - 1)


@pytest.mark.parametrize("ratio", [1.0199, 0.9801, 1.0])
def test_error_just_inside_two_percent_passes(ratio):
    judged, _ = stack.compare([row("tt", 1e-9, 0.5 * ratio, 0.5)])
    assert not judged[0]["fails"]


def test_error_is_a_share_of_the_ngspice_v2():
    # 0.51 against 0.50 is 2.0%, against 0.51 it would read 1.96%
    judged, _ = stack.compare([row("tt", 1e-9, 0.51, 0.50)])
    assert judged[0]["error"] == pytest.approx(0.02)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_largest_magnitude_in_either_order(order):
    rows = [row("ss", 1e-11, 0.97, 1.0), row("ff", 1e-7, 1.015, 1.0)]
    _, worst = stack.compare([rows[index] for index in order])
    assert worst["corner"] == "ss"
    assert worst["error"] == pytest.approx(-0.03)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_positive_beats_smaller_negative(order):
    rows = [row("tt", 1e-11, 0.99, 1.0), row("ff_hot", 1e-11, 1.025, 1.0)]
    _, worst = stack.compare([rows[index] for index in order])
    assert worst["corner"] == "ff_hot"


@pytest.mark.parametrize("model, simulated", [
    (math.nan, 0.5), (0.5, math.nan), (0.5, math.inf), (0.5, None), ("0.5", 0.5), (0.5, 0.0), (0.5, -0.1),
])
def test_missing_or_garbled_figure_fails(model, simulated):
    with pytest.raises(stack.StackError):
        stack.compare([row("tt", 1e-9, model, simulated)])


def test_nothing_to_compare_fails():
    with pytest.raises(stack.StackError):
        stack.compare([])


def test_report_names_the_failing_corner_and_current():
    judged, worst = stack.compare([row("tt", 1e-9, 0.45, 0.5), row("tt", 1e-7, 0.9, 0.9)])
    lines = stack.report(judged, worst)
    failing = [line for line in lines if line.startswith("stack: FAIL")]
    assert failing == ["stack: FAIL tt at 1 nA: V2 error -10.00% past 2%"]
    assert lines[-1] == "stack: worst error -10.00% (tt, 1 nA), limit 2% of V2"


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------
def test_stack_lines_are_found_with_continuations():
    lines = stack.device_lines(NETLIST)
    assert lines[0] == "XMN2 OUT OUT mid VSS sky130_fd_pr__nfet_01v8 W=10 L=1"
    assert lines[1].startswith("XMN1 mid mid VSS VSS")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XMN1 mid mid VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1\n", ""), "no XMN1"),
    (lambda text: "+ W=1\n" + text, "continuation"),
    (lambda text: text.replace("XMN1 mid", "XMN2 mid"), "twice"),
    (lambda text: text.replace("XMN2 OUT OUT mid", "XMN2 OUT OUT OUT"), "not on OUT OUT mid VSS"),
    (lambda text: text.replace("XMN1 mid mid VSS VSS sky130_fd_pr__nfet_01v8",
                               "XMN1 mid mid VSS VSS sky130_fd_pr__nfet_01v8_lvt"), "not sky130_fd_pr__nfet_01v8"),
])
def test_wrong_stack_in_the_netlist_fails(edit, message):
    with pytest.raises(stack.StackError, match=message):
        stack.device_lines(edit(NETLIST))


def test_sizes_need_two_nfets():
    assert stack.sizes(SIZING) == ((10.0, 1.0), (10.0, 1.0))
    with pytest.raises(stack.StackError, match="no stack device MN2"):
        stack.sizes({"fet": {"MN1": SIZING["fet"]["MN1"]}})
    with pytest.raises(stack.StackError, match="pfet"):
        stack.sizes({"fet": {**SIZING["fet"], "MN2": {"type": "pfet", "w": 10, "l": 1}}})


# ------------------------------------------------------------------
# Slope
# ------------------------------------------------------------------
def test_slope_of_a_straight_line():
    rows = [{"current": 10.0 ** exponent, "v2": 0.19 * exponent + 2.5} for exponent in range(-12, -5)]
    assert stack.slope_per_decade(rows) == pytest.approx(0.19)


def test_slope_uses_only_the_fitted_range():
    # a point outside SLOPE_RANGE far off the line must not move the slope
    rows = [{"current": 10.0 ** exponent, "v2": 0.2 * exponent} for exponent in range(-10, -6)]
    rows.append({"current": 1e-12, "v2": 5.0})
    assert stack.slope_per_decade(rows) == pytest.approx(0.2)


def test_slope_needs_two_points():
    with pytest.raises(stack.StackError):
        stack.slope_per_decade([{"current": 1e-9, "v2": 0.6}])


# ------------------------------------------------------------------
# Check with a stand-in ngspice
# ------------------------------------------------------------------
class FlatTables:
    """V1 = 0.3 V at every current, V2 - V1 = 0.4 V."""

    def diode_vgs(self, corner, device, w, l, current, vsb):
        return 0.3 if vsb == 0 else 0.4


def fake_ngspice(folder, lines):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines))
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return folder


def printed(v2, garble=None):
    lines = []
    for label, _ in stack.CHECK_CURRENTS:
        lines.append(f"v1_{label} = 3.000000e-01")
        value = garble if label == "1n" and garble is not None else f"{v2:.6e}"
        if value != "":
            lines.append(f"v2_{label} = {value}")
    return lines


def run_check(tmp_path, monkeypatch, lines):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, lines)}{os.pathsep}{os.environ['PATH']}")
    return stack.check(FlatTables(), SIZING, NETLIST, tmp_path / "run", ["tt"])


@pytest.mark.parametrize("v2, fails", [(0.7, False), (0.7 / 1.021, True), (0.7 / 0.979, True)])
def test_check_judges_the_printed_v2(tmp_path, monkeypatch, v2, fails):
    (judged, _), simulated = run_check(tmp_path, monkeypatch, printed(v2))
    assert simulated["tt"]["1n"] == (0.3, pytest.approx(v2))
    assert all(entry["fails"] == fails for entry in judged)


@pytest.mark.parametrize("garble", ["", "abc", "nan"])
def test_check_with_a_missing_or_garbled_result_fails(tmp_path, monkeypatch, garble):
    with pytest.raises(spice.SpiceError):
        run_check(tmp_path, monkeypatch, printed(0.7, garble))


def test_check_with_an_ngspice_error_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError, match="ngspice error"):
        run_check(tmp_path, monkeypatch, ["Error: unknown subckt: xsin"] + printed(0.7))


def test_check_of_an_unknown_corner_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="nokit"):
        stack.check(FlatTables(), SIZING, NETLIST, tmp_path, ["nokit"])
