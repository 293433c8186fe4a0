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


def test_slope_ignores_points_above_the_range():
    # a point past the upper end of SLOPE_RANGE, far off the line, must not move the slope
    rows = [{"current": 10.0 ** exponent, "v2": 0.188 * exponent} for exponent in range(-10, -6)]
    rows.append({"current": 1e-6, "v2": 5.0})
    assert stack.slope_per_decade(rows) == pytest.approx(0.188)


def test_slope_over_the_receptor_currents():
    # A least-squares line through 0, 0.2, 0.4 and 0.7 V at 100 pA to 100 nA rises 1.15 / 5 = 0.23 V
    # a decade. The points at 1 pA, 10 pA and 1 uA lie far off it and outside the range.
    volts = {-12: 3.0, -11: -2.0, -10: 0.0, -9: 0.2, -8: 0.4, -7: 0.7, -6: 9.0}
    rows = [{"current": 10.0 ** exponent, "v2": value} for exponent, value in volts.items()]
    assert stack.slope_per_decade(rows) == pytest.approx(0.23)


def test_slope_needs_two_points():
    with pytest.raises(stack.StackError):
        stack.slope_per_decade([{"current": 1e-9, "v2": 0.6}])


# ------------------------------------------------------------------
# Check with a stand-in ngspice
# ------------------------------------------------------------------
# V1 and V2 - V1 of the stand-in tables, and their sums as V2, by corner and check current
LOWER_VGS = {
    "tt":     {"10p": 0.28, "1n": 0.39, "100n": 0.52},
    "ss":     {"10p": 0.33, "1n": 0.45, "100n": 0.58},
    "ff":     {"10p": 0.24, "1n": 0.34, "100n": 0.47},
    "ff_hot": {"10p": 0.18, "1n": 0.29, "100n": 0.43},
}
UPPER_VGS = {
    "tt":     {"10p": 0.36, "1n": 0.48, "100n": 0.62},
    "ss":     {"10p": 0.41, "1n": 0.54, "100n": 0.69},
    "ff":     {"10p": 0.31, "1n": 0.42, "100n": 0.56},
    "ff_hot": {"10p": 0.25, "1n": 0.37, "100n": 0.52},
}
V2 = {
    "tt":     {"10p": 0.64, "1n": 0.87, "100n": 1.14},
    "ss":     {"10p": 0.74, "1n": 0.99, "100n": 1.27},
    "ff":     {"10p": 0.55, "1n": 0.76, "100n": 1.03},
    "ff_hot": {"10p": 0.43, "1n": 0.66, "100n": 0.95},
}
LABELS = {1e-11: "10p", 1e-9: "1n", 1e-7: "100n"}
ALL_CORNERS = ["tt", "ss", "ff", "ff_hot"]


class CornerTables:
    """Stand-in tables that know the 10/1 nfet at the three check currents only."""

    def diode_vgs(self, corner, device, w, l, current, vsb):
        assert (device, w, l) == ("nfet", 10.0, 1.0)
        labels = [text for value, text in LABELS.items() if math.isclose(current, value, rel_tol=1e-9)]
        assert len(labels) == 1, f"no stand-in entry at {current:g} A"
        label = labels[0]
        if vsb == 0:
            return LOWER_VGS[corner][label]
        assert vsb == pytest.approx(LOWER_VGS[corner][label], abs=1e-12)
        return UPPER_VGS[corner][label]


def printed(corner, misses=None, garble=None):
    """Lines for one corner, V2 lowered or raised so that the model misses it by the given share."""
    misses = misses or {}
    lines = []
    for label, _ in stack.CHECK_CURRENTS:
        lines.append(f"v1_{label} = {LOWER_VGS[corner][label]:.6e}")
        value = f"{V2[corner][label] / (1 + misses.get((corner, label), 0.0)):.6e}"
        if garble is not None and (corner, label) == garble[:2]:
            value = garble[2]
        if value != "":
            lines.append(f"v2_{label} = {value}")
    return lines


def fake_ngspice(folder, outputs):
    """Stand-in ngspice that prints the lines of the corner named in the deck title."""
    script = ["#!/bin/sh", 'case "$(head -n 1 "$2")" in']
    for corner, lines in outputs.items():
        script += [f'"* stack sweep at {corner}")', "cat <<'EOF'", *lines, "EOF", ";;"]
    script.append("esac")
    path = folder / "ngspice"
    path.write_text("\n".join(script) + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return folder


def run_check(tmp_path, monkeypatch, corner_names, outputs):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, outputs)}{os.pathsep}{os.environ['PATH']}")
    return stack.check(CornerTables(), SIZING, NETLIST, tmp_path / "run", corner_names)


def test_check_covers_every_corner_and_current(tmp_path, monkeypatch):
    outputs = {corner: printed(corner) for corner in ALL_CORNERS}
    (judged, worst), simulated = run_check(tmp_path, monkeypatch, ALL_CORNERS, outputs)
    assert [(entry["corner"], entry["current"]) for entry in judged] == [
        (corner, current) for corner in ALL_CORNERS for current in (1e-11, 1e-9, 1e-7)]
    for entry in judged:
        label = LABELS[entry["current"]]
        assert entry["model"] == pytest.approx(V2[entry["corner"]][label], abs=1e-12)
        assert entry["simulated"] == pytest.approx(V2[entry["corner"]][label], rel=1e-6)
        assert not entry["fails"]
    assert abs(worst["error"]) < 1e-6
    assert simulated["ss"]["100n"] == (pytest.approx(0.58), pytest.approx(1.27))


# failing corner first, in the middle and last, at each of the three currents, missed high and low
@pytest.mark.parametrize("corner_names, corner, label, share", [
    pytest.param(["ss", "tt", "ff", "ff_hot"], "ss", "1n", 0.03, id="first-ss-1n-high"),
    pytest.param(["ff_hot", "tt", "ss", "ff"], "ff_hot", "100n", -0.03, id="first-ff_hot-100n-low"),
    pytest.param(["tt", "ss", "ff", "ff_hot"], "ss", "10p", -0.03, id="second-ss-10p-low"),
    pytest.param(["tt", "ff", "ff_hot", "ss"], "ff_hot", "1n", 0.03, id="third-ff_hot-1n-high"),
    pytest.param(["tt", "ss", "ff_hot", "ff"], "ff", "100n", 0.03, id="last-ff-100n-high"),
    pytest.param(["ff_hot", "ss", "tt"], "tt", "10p", -0.03, id="last-tt-10p-low"),
])
def test_check_finds_the_failing_corner(tmp_path, monkeypatch, corner_names, corner, label, share):
    misses = {(corner, label): share}
    outputs = {name: printed(name, misses) for name in corner_names}
    (judged, worst), _ = run_check(tmp_path, monkeypatch, corner_names, outputs)
    assert len(judged) == 3 * len(corner_names)
    assert [(entry["corner"], LABELS[entry["current"]]) for entry in judged if entry["fails"]] == [(corner, label)]
    assert (worst["corner"], LABELS[worst["current"]]) == (corner, label)
    assert worst["error"] == pytest.approx(share, abs=1e-5)


@pytest.mark.parametrize("share, fails", [(0.0, False), (0.019, False), (-0.019, False), (0.021, True), (-0.021, True)])
def test_check_judges_the_printed_v2(tmp_path, monkeypatch, share, fails):
    misses = {(corner, label): share for corner in ALL_CORNERS for label, _ in stack.CHECK_CURRENTS}
    outputs = {corner: printed(corner, misses) for corner in ALL_CORNERS}
    (judged, _), _ = run_check(tmp_path, monkeypatch, ALL_CORNERS, outputs)
    assert len(judged) == 12
    assert all(entry["fails"] == fails for entry in judged)


@pytest.mark.parametrize("garble", ["", "abc", "nan"])
def test_check_with_a_missing_or_garbled_result_fails(tmp_path, monkeypatch, garble):
    corner_names = ["tt", "ss", "ff"]
    outputs = {corner: printed(corner, garble=("ss", "1n", garble)) for corner in corner_names}
    with pytest.raises(spice.SpiceError, match="ss/deck.sp"):
        run_check(tmp_path, monkeypatch, corner_names, outputs)


def test_check_with_an_ngspice_error_fails(tmp_path, monkeypatch):
    outputs = {corner: printed(corner) for corner in ALL_CORNERS}
    outputs["ff_hot"] = ["Error: unknown subckt: xsin"] + outputs["ff_hot"]
    with pytest.raises(spice.SpiceError, match="ff_hot/deck.sp: ngspice error"):
        run_check(tmp_path, monkeypatch, ALL_CORNERS, outputs)


@pytest.mark.parametrize("corner_names", [["nokit"], ["tt", "nokit"]])
def test_check_of_an_unknown_corner_fails(tmp_path, corner_names):
    with pytest.raises(corners.CornerError, match="nokit"):
        stack.check(CornerTables(), SIZING, NETLIST, tmp_path, corner_names)


def test_check_of_no_corner_fails(tmp_path):
    with pytest.raises(stack.StackError, match="no corner to check"):
        stack.check(CornerTables(), SIZING, NETLIST, tmp_path, [])
