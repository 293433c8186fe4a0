# ------------------------------------------------------------------
# test_loop.py    loop probe edit, double injection and margins
# ------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from rungm import loop, spice


EXTRACTED = """\
* receptor, extracted by Magic
.subckt receptor VDD VSS OUT PHOTO IBIAS
X0 VSS IBIAS tail VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X1 VSS PHOTO e sky130_fd_pr__pnp_05v5_W0p68L0p68
X3 VDD g e VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58
+ ps=4.58 w=2 l=2
X4 OUT g VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X6 g vref tail VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X7 VDD d1 d1 VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X9 tail e d1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X11 g d1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X13 VSS g VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6
Cw21 VDD g 2.28728e-15
Cw34 e g 3.5797e-16
.ends receptor
"""


# ------------------------------------------------------------------
# Netlist edit
# ------------------------------------------------------------------
def test_edit_moves_exactly_the_mirror_gates():
    text, moved = loop.probe_netlist(EXTRACTED)
    assert moved == {"e": "X3", "OUT": "X4"}
    assert ".subckt receptor_loop VDD VSS OUT PHOTO IBIAS g g_probe" in text
    assert "X3 VDD g_probe e VDD sky130_fd_pr__pfet_01v8" in text
    assert "X4 OUT g_probe VDD VDD" in text
    # the gain stage, the compensation and the wiring stay on g
    assert "X11 g d1 VDD VDD" in text
    assert "X6 g vref tail VSS" in text
    assert "X13 VSS g VSS VSS" in text
    assert "Cw21 VDD g 2.28728e-15" in text
    assert text.count("g_probe") == 3


def test_edit_reads_split_net_names():
    text, moved = loop.probe_netlist(EXTRACTED.replace("X4 OUT g VDD", "X4 OUT g__2 VDD"))
    assert moved == {"e": "X3", "OUT": "X4"}
    assert "X4 OUT g_probe VDD VDD" in text


def test_edit_fails_on_missing_net():
    with pytest.raises(loop.LoopError, match="net g is not in"):
        loop.probe_netlist(EXTRACTED.replace(" g ", " gx ").replace(" g\n", " gx\n"))


def test_edit_fails_on_no_gate():
    text = EXTRACTED.replace("X3 VDD g e", "X3 VDD d1 e").replace("X4 OUT g VDD", "X4 OUT d1 VDD")
    with pytest.raises(loop.LoopError, match="drives e, OUT"):
        loop.probe_netlist(text)


def test_edit_fails_on_one_gate_missing():
    with pytest.raises(loop.LoopError, match="drives OUT"):
        loop.probe_netlist(EXTRACTED.replace("X4 OUT g VDD", "X4 OUT d1 VDD"))


def test_edit_fails_on_a_third_gate():
    text = EXTRACTED.replace(".ends", "X20 VDD g d1 VDD sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends")
    with pytest.raises(loop.LoopError, match="drives d1"):
        loop.probe_netlist(text)


@pytest.mark.parametrize("device", [
    "X20 VDD g VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4",
    "X20 d1 g e VDD sky130_fd_pr__pfet_01v8 w=1 l=1",
    "X20 e g e VDD sky130_fd_pr__pfet_01v8 w=4 l=4",
])
def test_edit_fails_on_a_pfet_that_is_no_mirror(device):
    # a pfet capacitor across VDD, a pfet off VDD, and a pfet capacitor on
    # a mirror drain, which would otherwise pass for a second mirror device
    text = EXTRACTED.replace(".ends", f"{device}\n.ends")
    with pytest.raises(loop.LoopError, match="not a mirror device"):
        loop.probe_netlist(text)


def test_edit_fails_on_garbled_device():
    text = EXTRACTED.replace("X4 OUT g VDD VDD sky130", "X4 OUT g VDD sky130")
    with pytest.raises(loop.LoopError, match="cannot read the terminals"):
        loop.probe_netlist(text)


@pytest.mark.parametrize("text, message", [
    ("", "0 subcircuits"),
    (EXTRACTED.replace(".ends receptor\n", ""), "no .ends"),
    (EXTRACTED + EXTRACTED, "2 subcircuits"),
    ("+ X1 a b\n" + EXTRACTED, "continuation"),
])
def test_edit_fails_on_unreadable_netlist(text, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.probe_netlist(text)


def test_sense_source_sits_in_the_emitter_lead():
    text = loop.sense_netlist(EXTRACTED)
    assert "X3 VDD g e_sense VDD sky130_fd_pr__pfet_01v8" in text
    assert "VSENSE e_sense e 0" in text
    assert ".subckt receptor VDD VSS OUT PHOTO IBIAS" in text
    # the pnp, the gain-stage input and the wiring stay on e
    assert "X1 VSS PHOTO e sky130_fd_pr__pnp_05v5_W0p68L0p68" in text
    assert "X9 tail e d1 VSS" in text
    assert "Cw34 e g 3.5797e-16" in text
    assert text.count("e_sense") == 2


def test_sense_source_on_a_drain_first_device():
    text = loop.sense_netlist(EXTRACTED.replace("X3 VDD g e VDD", "X3 e g VDD VDD"))
    assert "X3 e_sense g VDD VDD" in text


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("X3 VDD g e VDD", "X3 VDD d1 e VDD"), "0 mirror pfets"),
    (lambda text: text.replace(".ends", "X20 VDD g e VDD sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends"), "2 mirror pfets"),
    (lambda text: text.replace(".ends", "X20 e_sense d1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends"),
     "net e_sense is already"),
    (lambda text: text.replace(".subckt receptor ", ".subckt other "), "0 subcircuits named receptor"),
])
def test_sense_edit_fails(edit, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.sense_netlist(edit(EXTRACTED))


# ------------------------------------------------------------------
# Margins of known loops
# ------------------------------------------------------------------
FREQUENCY = np.logspace(-3, 9, 12 * loop.PER_DECADE + 1)


def response(gain, poles, zeros=(), integrators=0, frequency=FREQUENCY):
    s = 2j * np.pi * np.asarray(frequency)
    value = gain * np.ones_like(s)
    for pole in poles:
        value = value / (1 + s / (2 * np.pi * pole))
    for zero in zeros:
        value = value * (1 + s / (2 * np.pi * zero))
    return value / (s ** integrators if integrators else 1)


def exact_margin(gain, poles, zeros=(), integrators=0):
    """Crossing by bisection on the analytic magnitude, phase summed by hand."""
    def magnitude(f):
        return abs(response(gain, poles, zeros, integrators, [f])[0])
    low, high = 1e-3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossing = math.sqrt(low * high)
    phase = -90.0 * integrators
    phase -= sum(math.degrees(math.atan(crossing / pole)) for pole in poles)
    phase += sum(math.degrees(math.atan(crossing / zero)) for zero in zeros)
    return crossing, 180.0 + phase


@pytest.mark.parametrize("gain, poles, zeros, integrators", [
    (1e4, [10.0, 3e5], [], 0),
    (1e5, [1.0, 1e4, 2e5], [], 0),
    (3e3, [2e4, 5e5], [], 1),
])
def test_margin_of_known_loops(gain, poles, zeros, integrators):
    crossing, expected = exact_margin(gain, poles, zeros, integrators)
    figure = loop.margin(FREQUENCY, response(gain, poles, zeros, integrators))
    assert figure["ugf_hz"] == pytest.approx(crossing, rel=0.01)
    assert figure["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert figure["dc_db"] == pytest.approx(20 * math.log10(abs(response(gain, poles, zeros, integrators)[0])))


def test_two_pole_margin_by_hand():
    # 1e4 / ((1 + s/p1)(1 + s/p2)) with p1 = 10 Hz and p2 = 100 kHz.  With
    # x = f / p2 the crossing solves x^2 (1 + x^2) = 1, so x = 0.786 and
    # f = 78.6 kHz, and the margin is 90 - atan(0.786) = 51.8 degrees.
    figure = loop.margin(FREQUENCY, response(1e4, [10.0, 1e5]))
    assert figure["ugf_hz"] == pytest.approx(78.6e3, rel=0.01)
    assert figure["pm_deg"] == pytest.approx(51.8, abs=0.3)


def test_phase_below_minus_180_before_the_crossing():
    # An integrator and two poles at 1 Hz take the phase to -270 degrees;
    # two zeros at 100 Hz bring it back to -90 before the crossing.
    poles, zeros = [1.0, 1.0], [100.0, 100.0]
    frequency = np.logspace(-3, 9, 241)
    gain = response(1e9, poles, zeros, 1, frequency)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    assert phase.min() < -225
    crossing, expected = exact_margin(1e9, poles, zeros, 1)
    figure = loop.margin(frequency, gain)
    assert figure["ugf_hz"] == pytest.approx(crossing, rel=0.01)
    assert figure["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert figure["pm_deg"] > 80


def test_margin_is_read_at_the_last_crossing():
    # gain falls through unity at 100 Hz, returns above it and falls for
    # good at 100 kHz; the phase runs linearly in log f
    decades = np.log10(FREQUENCY)
    magnitude_db = np.interp(decades, [-3, 2, 4, 5, 9], [40, 0, 6, 0, -40])
    phase = -90 - 10 * (decades + 3)
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    figure = loop.margin(FREQUENCY, gain)
    assert figure["ugf_hz"] == pytest.approx(1e5, rel=0.01)
    assert figure["pm_deg"] == pytest.approx(180 - 90 - 80, abs=0.2)


def test_crossing_just_inside_the_last_point():
    frequency = np.logspace(0, 6, 121)
    # single pole at 1 Hz with a crossing at 0.98 MHz
    figure = loop.margin(frequency, response(0.98e6, [1.0], frequency=frequency))
    assert figure["ugf_hz"] == pytest.approx(0.98e6, rel=0.01)


def test_crossing_just_past_the_last_point():
    frequency = np.logspace(0, 6, 121)
    with pytest.raises(loop.LoopError, match="does not cross unity"):
        loop.margin(frequency, response(1.02e6, [1.0], frequency=frequency))


def test_coarse_sweep_is_an_error():
    # a resonance with Q = 20 at 1 kHz turns the phase by 180 degrees
    # within a few percent of frequency
    frequency = np.logspace(-3, 9, 12 * 10 + 1)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * 1e3
    gain = 1e4 / (1 + s / (2 * np.pi * 1e-2)) / (1 + s / (20 * w0) + (s / w0) ** 2)
    with pytest.raises(loop.LoopError, match="cannot decide its direction"):
        loop.margin(frequency, gain)


@pytest.mark.parametrize("notch_hz, reads", [(1e5, True), (10.0, False)])
def test_phase_turn_far_below_unity(notch_hz, reads):
    # A sharp notch with Q = 20 turns the phase by 180 degrees within a few
    # percent of frequency.  Past the crossing at 100 Hz, 60 dB down, it
    # cannot move the margin of a 0.01 Hz and 1 MHz two-pole loop; before
    # the crossing it leaves the margin undecided.
    frequency = np.logspace(-3, 9, 12 * 10 + 1)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * notch_hz
    notch = (1 + s / (-20 * w0) + (s / w0) ** 2) / (1 + s / (20 * w0) + (s / w0) ** 2)
    gain = 1e4 / (1 + s / (2 * np.pi * 1e-2)) / (1 + s / (2 * np.pi * 1e6)) * notch
    if reads:
        figure = loop.margin(frequency, gain)
        assert figure["pm_deg"] == pytest.approx(exact_margin(1e4, [1e-2, 1e6])[1], abs=0.5)
    else:
        with pytest.raises(loop.LoopError, match="cannot decide its direction"):
            loop.margin(frequency, gain)


def test_phase_lead_past_zero_at_the_crossing_is_an_error():
    # one pole and a right-half-plane pole pair, as a local loop inside
    # the probe gives: the phase rises while the gain falls
    s = 2j * np.pi * FREQUENCY
    w0 = 2 * np.pi * 1e3
    gain = 1e4 / (1 + s / (2 * np.pi * 1e-1)) / (1 - s / (2 * w0) + (s / w0) ** 2)
    with pytest.raises(loop.LoopError, match="not minimum-phase"):
        loop.margin(FREQUENCY, gain)


def test_positive_feedback_is_an_error():
    with pytest.raises(loop.LoopError, match="positive feedback"):
        loop.margin(FREQUENCY, -response(1e4, [10.0, 3e5]))


def phase_ramp(lowest_deg):
    """60 dB at 1 mHz down to unity at 1 kHz, the phase running from lowest_deg to -120 there."""
    decades = np.log10(FREQUENCY)
    magnitude_db = np.interp(decades, [-3, 3, 9], [60, 0, -60])
    phase = np.interp(decades, [-3, 3, 9], [lowest_deg, -120, -200])
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


# The window runs from -135 to +45 degrees, 45 degrees beyond an
# integrator and beyond a flat gain.
@pytest.mark.parametrize("lowest_deg", [-134.0, 44.0])
def test_lowest_phase_just_inside_the_window(lowest_deg):
    figure = loop.margin(FREQUENCY, phase_ramp(lowest_deg))
    assert figure["ugf_hz"] == pytest.approx(1e3, rel=0.01)
    assert figure["pm_deg"] == pytest.approx(60.0, abs=0.2)


@pytest.mark.parametrize("lowest_deg", [-136.0, 46.0])
def test_lowest_phase_just_outside_the_window(lowest_deg):
    with pytest.raises(loop.LoopError, match=f"positive feedback: loop phase {lowest_deg:.1f} degrees"):
        loop.margin(FREQUENCY, phase_ramp(lowest_deg))


@pytest.mark.parametrize("poles", [[1e-5, 1e5], [1e-5, 10.0, 1e3]])
def test_positive_feedback_past_a_pole_below_the_sweep(poles):
    # Inverted, a pole at 10 uHz puts the lowest point near +90 degrees.
    # With the three poles the phase has fallen below 0 at the crossing,
    # where a margin would read as if the loop were sound.
    gain = -response(1e9, poles)
    lowest = math.degrees(np.angle(gain[0]))
    assert 89 < lowest < 91
    with pytest.raises(loop.LoopError, match="positive feedback"):
        loop.margin(FREQUENCY, gain)


# Rising from -0.5 dB at rise_decade to +6 dB at 1 GHz, the gain is back
# over unity from 6.23 decades (111 points) or from 8.991 (the last one).
@pytest.mark.parametrize("rise_decade, points_above", [(6.0, 111), (8.99, 1)])
def test_gain_back_above_unity_at_the_last_point_is_an_error(rise_decade, points_above):
    # falls through unity at 100 Hz and climbs back over it to stay
    decades = np.log10(FREQUENCY)
    magnitude_db = np.interp(decades, [-3, 2, 4, rise_decade, 9], [60, 0, -20, -0.5, 6])
    phase = -90 - 5 * (decades + 3)
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    above = np.abs(gain) > 1
    assert np.count_nonzero(above[FREQUENCY > 1e3]) == points_above
    assert above[-1]
    with pytest.raises(loop.LoopError, match="above unity at the last point"):
        loop.margin(FREQUENCY, gain)


def test_gain_below_unity_is_an_error():
    with pytest.raises(loop.LoopError, match="never exceeds unity"):
        loop.margin(FREQUENCY, response(0.5, [10.0]))


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_gain_is_an_error(bad):
    gain = response(1e4, [10.0, 3e5])
    gain[40] = bad
    with pytest.raises(loop.LoopError, match="not finite"):
        loop.margin(FREQUENCY, gain)


# ------------------------------------------------------------------
# Double injection on a known two-port
# ------------------------------------------------------------------
def write_injections(folder, suffix, amplifier, output_impedance, load_impedance):
    """AC records of both injections for a driver -A v(load) behind Zo, into ZL.

    The true loop gain of this loop is A ZL / (ZL + Zo).
    """
    ratio = output_impedance / load_impedance
    load_v = 1 / (1 + amplifier + ratio)
    driver_v = load_v - 1
    node = 1 / ((1 + amplifier) / output_impedance + 1 / load_impedance)
    current = -node / load_impedance

    def record(path, driver, load, probe):
        rows = [" frequency v(gdrive) v(gdrive) v(gload) v(gload) i(vprobe) i(vprobe)"]
        for values in zip(FREQUENCY, driver, load, probe):
            f, x, y, i = values
            rows.append(" ".join(f"{v:.9e}" for v in (f, x.real, x.imag, y.real, y.imag, i.real, i.imag)))
        path.write_text("\n".join(rows) + "\n")

    record(folder / f"loop_{suffix}_v.dat", driver_v, load_v, np.zeros_like(load_v) + 1e-3)
    record(folder / f"loop_{suffix}_i.dat", node, node, current)
    return amplifier * load_impedance / (load_impedance + output_impedance)


def two_port(gain, pole_hz, output_ohm, load_farad):
    s = 2j * np.pi * FREQUENCY
    amplifier = gain / (1 + s / (2 * np.pi * pole_hz))
    load = 1 / (s * load_farad)
    return amplifier, output_ohm * np.ones_like(s), load


def test_double_injection_recovers_the_true_loop_gain(tmp_path):
    # Output impedance comparable with the load near the crossing, so a
    # voltage ratio alone would be wrong by the loading term.
    amplifier, output, load = two_port(1e4, 100.0, 1e5, 1e-12)
    true = write_injections(tmp_path, "1n", amplifier, output, load)
    frequency, gain = loop.loop_gain(loop.read_injection(tmp_path / "loop_1n_v.dat"),
                                     loop.read_injection(tmp_path / "loop_1n_i.dat"))
    assert np.allclose(gain, true, rtol=1e-6)
    assert not np.allclose(gain, amplifier, rtol=0.1)


SUFFIXES = [suffix for suffix, _ in loop.CONDITIONS]


def write_base(folder, capacitance=1e-12, conductance=0.0, frequency=1e6):
    """v(photo) under 1 A into PHOTO, for a base of this capacitance and conductance."""
    voltage = 1 / complex(conductance, 2 * math.pi * frequency * capacitance)
    (folder / loop.BASE_DATA).write_text(" frequency v(photo) v(photo)\n"
                                         f" {frequency:.9e} {voltage.real:.9e} {voltage.imag:.9e}\n")


def write_conditions(folder, seconds, dark=None):
    """One two-pole loop per condition, the second pole of each given in Hz.

    Each loop is 1e4 / ((1 + s/p1)(1 + s/p2)) with p1 = 100 Hz and the
    second pole p2 = 1 / (2 pi Zo CL) set by the output resistance.
    With dark given as a gain, or a gain at each point, the dark loop is
    that gain.
    """
    load_farad = 1e-12
    expected = {}
    for suffix in SUFFIXES:
        if suffix == loop.DARK and dark is not None:
            amplifier = dark * np.ones_like(FREQUENCY, dtype=complex)
            write_injections(folder, suffix, amplifier, 1e-3 * np.ones_like(FREQUENCY), 1e9 * np.ones_like(FREQUENCY))
            continue
        second = seconds[suffix]
        amplifier, output, load = two_port(1e4, 100.0, 1 / (2 * math.pi * second * load_farad), load_farad)
        write_injections(folder, suffix, amplifier, output, load)
        expected[suffix] = exact_margin(1e4, [100.0, second])
    write_base(folder)
    return expected


# The 0.5 MHz pole gives about 39 degrees, the others 52 to 76.
@pytest.mark.parametrize("least", SUFFIXES)
def test_least_margin_at_any_condition(tmp_path, least):
    others = iter([4e6, 1e6, 2e6, 3e6, 1.5e6, 2.5e6, 5e6])
    seconds = {suffix: 0.5e6 if suffix == least else next(others) for suffix in SUFFIXES}
    expected = write_conditions(tmp_path, seconds)
    margins = {suffix: value[1] for suffix, value in expected.items()}
    assert min(margins, key=margins.get) == least

    figures = loop.figures(tmp_path, 27.0)
    for suffix, margin in margins.items():
        assert figures[f"pm_{suffix}_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["pm_min_deg"] == figures[f"pm_{least}_deg"]
    assert figures["pm_min_deg"] == pytest.approx(margins[least], abs=0.5)


def test_every_condition_has_its_figure(tmp_path):
    write_conditions(tmp_path, {suffix: 2e6 for suffix in SUFFIXES})
    figures = loop.figures(tmp_path, 27.0)
    for suffix in SUFFIXES:
        assert f"pm_{suffix}_deg" in figures and f"ugf_{suffix}_hz" in figures


@pytest.mark.parametrize("gain, peak_db", [(0.5, -6.02), (0.999, -0.0087), (1e-3, -60.0)])
def test_dark_loop_below_unity_is_its_own_figure(tmp_path, gain, peak_db):
    write_conditions(tmp_path, {suffix: 2e6 for suffix in SUFFIXES}, dark=gain)
    figures = loop.figures(tmp_path, 27.0)
    assert figures["peak_dark_db"] == pytest.approx(peak_db, abs=0.01)
    assert "pm_dark_deg" not in figures
    assert figures["pm_min_deg"] == pytest.approx(exact_margin(1e4, [100.0, 2e6])[1], abs=0.5)


# Gains of 0.5 at their largest: a pole at 1 kHz, largest at the lowest
# point, a band-pass with Q = 1 centred on the 1 kHz point, and a
# high-pass from 1 Hz, largest at the last point.  Each peaks at
# 20 log10(0.5) = -6.0206 dB, and the band-pass stands 120 dB lower at
# 1 mHz.
def band_pass(peak, centre_hz=1e3, frequency=FREQUENCY):
    ratio = 1j * np.asarray(frequency) / centre_hz
    return peak * ratio / (1 + ratio + ratio ** 2)


SHAPES = {
    "low":  lambda: response(0.5, [1e3]),
    "band": lambda: band_pass(0.5),
    "high": lambda: 0.5 * (1j * FREQUENCY) / (1 + 1j * FREQUENCY),
}


@pytest.mark.parametrize("shape", SHAPES)
def test_peak_gain_is_the_largest_over_the_sweep(shape):
    assert loop.peak_gain(FREQUENCY, SHAPES[shape]()) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("peak, expected", [(0.999, -0.00869), (1.001, None)])
def test_band_pass_peak_near_unity(peak, expected):
    if expected is None:
        assert loop.peak_gain(FREQUENCY, band_pass(peak)) is None
    else:
        assert loop.peak_gain(FREQUENCY, band_pass(peak)) == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("shape", ["band", "high"])
def test_dark_loop_peak_past_the_lowest_point(tmp_path, shape):
    write_conditions(tmp_path, {suffix: 2e6 for suffix in SUFFIXES}, dark=SHAPES[shape]())
    figures = loop.figures(tmp_path, 27.0)
    assert figures["peak_dark_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert "pm_dark_deg" not in figures


def test_dark_loop_above_unity_must_cross(tmp_path):
    # a flat gain of 1.5 is no loop below unity, and it never falls through
    write_conditions(tmp_path, {suffix: 2e6 for suffix in SUFFIXES}, dark=1.5)
    with pytest.raises(loop.LoopError, match="at dark: loop gain does not cross unity"):
        loop.figures(tmp_path, 27.0)


def test_dark_loop_in_positive_feedback_is_an_error(tmp_path):
    write_conditions(tmp_path, {suffix: 2e6 for suffix in SUFFIXES}, dark=-5.0)
    with pytest.raises(loop.LoopError, match="at dark: positive feedback"):
        loop.figures(tmp_path, 27.0)


def test_lit_loop_below_unity_is_an_error(tmp_path):
    write_conditions(tmp_path, {suffix: 2e6 for suffix in SUFFIXES})
    write_injections(tmp_path, "1p", 0.5 * np.ones_like(FREQUENCY, dtype=complex),
                     1e-3 * np.ones_like(FREQUENCY), 1e9 * np.ones_like(FREQUENCY))
    with pytest.raises(loop.LoopError, match="at 1p: loop gain 0.5 .* never exceeds unity"):
        loop.figures(tmp_path, 27.0)


# ------------------------------------------------------------------
# Base capacitance and the zero at 1 nA
# ------------------------------------------------------------------
def test_base_zero_ratio_by_hand(tmp_path):
    write_conditions(tmp_path, {suffix: 2e6 for suffix in SUFFIXES})
    write_base(tmp_path, capacitance=0.8e-12, conductance=1e-9 / 0.0259)
    figures = loop.figures(tmp_path, 27.0)

    # UT = 8.617e-5 x 300.15 = 25.865 mV, zero = 1 nA / (2 pi UT 0.8 pF) = 7.691 kHz
    assert figures["cb_pf"] == pytest.approx(0.8, rel=1e-4)
    assert figures["zero_1n_hz"] == pytest.approx(7691, rel=1e-3)
    crossing = exact_margin(1e4, [100.0, 2e6])[0]
    assert figures["zero_ratio_1n"] == pytest.approx(crossing / 7691, rel=0.01)


def test_base_zero_follows_temperature(tmp_path):
    write_conditions(tmp_path, {suffix: 2e6 for suffix in SUFFIXES})
    cold = loop.figures(tmp_path, 27.0)["zero_1n_hz"]
    hot = loop.figures(tmp_path, 85.0)["zero_1n_hz"]
    assert hot / cold == pytest.approx(300.15 / 358.15, rel=1e-6)


@pytest.mark.parametrize("capacitance, conductance, message", [
    (-1e-12, 0.0, "not capacitive"),
    (1e-12, 1e-4, "not capacitive at 1e\\+06 Hz"),
])
def test_base_that_is_no_capacitor_fails(tmp_path, capacitance, conductance, message):
    write_base(tmp_path, capacitance, conductance)
    with pytest.raises(loop.LoopError, match=message):
        loop.base_capacitance(tmp_path / loop.BASE_DATA)


@pytest.mark.parametrize("text, message", [
    (None, "AC data not found"),
    (" frequency v(photo) v(photo)\n", "0 frequency points"),
    (" frequency v(photo) v(photo)\n 1e6 1 2\n 2e6 1 2\n", "2 frequency points"),
    (" frequency v(photo) v(photo)\n 1e5 0 -1e5\n", "read at 100000 Hz"),
    (" frequency v(photo) v(photo)\n 1e6 0 x\n", "not a number"),
    (" frequency v(photo) v(photo)\n 1e6 0\n", "expected 3 columns"),
    (" frequency v(photo) v(photo)\n 1e6 0 0\n", "carries no signal"),
])
def test_garbled_base_record_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / loop.BASE_DATA).write_text(text)
    with pytest.raises(loop.LoopError, match=message):
        loop.base_capacitance(tmp_path / loop.BASE_DATA)


def test_missing_record_fails(tmp_path):
    write_conditions(tmp_path, {suffix: 2e6 for suffix in SUFFIXES})
    (tmp_path / "loop_100n_v.dat").unlink()
    with pytest.raises(loop.LoopError, match="loop_100n_v.dat: AC data not found"):
        loop.figures(tmp_path, 27.0)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:5] + [lines[5] + " 1.0"] + lines[6:], "expected 7 columns"),
    (lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + [" ".join(lines[5].split()[:3] + ["nan"] + lines[5].split()[4:])] + lines[6:], "not finite"),
    (lambda lines: lines[:5] + [lines[7], lines[6]] + lines[8:], "do not rise"),
    (lambda lines: lines[:2], "fewer than two"),
])
def test_garbled_record_fails(tmp_path, edit, message):
    amplifier, output, load = two_port(1e4, 100.0, 1e5, 1e-12)
    write_injections(tmp_path, "1n", amplifier, output, load)
    path = tmp_path / "loop_1n_v.dat"
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(loop.LoopError, match=message):
        loop.read_injection(path)


# ------------------------------------------------------------------
# The bench on the schematic
# ------------------------------------------------------------------
@pytest.fixture(scope="module")
def rendered(rendered_project):
    return rendered_project / "build"


def test_bench_runs_on_the_schematic(rendered, tmp_path, capsys):
    assert loop.main(["--deck", str(rendered / "benches" / "loop.sp"),
                      "--schematic", str(rendered / "cells" / "receptor.spice"),
                      "--corner", "tt", "--dir", str(tmp_path)]) == 0
    pairs = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    printed = {name: float(value) for name, value in pairs}
    assert len(printed) == len(pairs)
    assert all(math.isfinite(value) for value in printed.values())

    # With no photocurrent at 27 C the kit's leakage leaves the emitter
    # at femtoamperes, MPE off and g on the rail, so no loop is left.
    lit = SUFFIXES[1:]
    names = [f"{kind}_{suffix}_{unit}" for suffix in lit for kind, unit in (("dc", "db"), ("ugf", "hz"), ("pm", "deg"))]
    extra = ["peak_dark_db", "pm_min_deg", "cb_pf", "zero_1n_hz", "zero_ratio_1n"]
    assert sorted(printed) == sorted(names + extra)
    assert printed["peak_dark_db"] < -20
    assert printed["pm_min_deg"] == min(printed[f"pm_{suffix}_deg"] for suffix in lit)

    # The gain stage's tail follows the emitter current, so from 1 pA up
    # the crossing rises about tenfold a decade, as the base zero does.
    # Beta of the pnp, which doubles from 1 to 10 pA, adds to the step
    # there, and moderate inversion takes from it at 100 nA.
    decades = lit[1:]
    for lower, upper in zip(decades, decades[1:]):
        assert 3 < printed[f"ugf_{upper}_hz"] / printed[f"ugf_{lower}_hz"] < 25

    for suffix in lit:
        # T(0) = gm_MPE r_e gm_D / g_g, with gm_MPE r_e between 0.4 and 1
        # and the intrinsic gain gm_D / g_g at g over 100.  The deck's gmin
        # of 1e-15 S at both drains on g keeps gm_D / g_g under 5e8 for
        # any gm_D below 1 uS.
        assert 30 < printed[f"dc_{suffix}_db"] < 180

        # The floor is the locked row receptor_stability.  With g an
        # integrator and the emitter capacitive or resistive, the phase at
        # the crossing is -90 degrees or below, and 5 degrees are allowed
        # for the gate-drain feedthrough of MPE.
        assert 45 <= printed[f"pm_{suffix}_deg"] <= 95

    # CB is two MIMs of 30 x 30 um, 2 fF/um2 on 30.15 um a side at tt,
    # 3.636 pF, with a few fF of the pnp's junction beside them.
    assert printed["cb_pf"] == pytest.approx(3.636, abs=0.03)
    assert printed["zero_ratio_1n"] > 10


def test_second_break_point_agrees(rendered, tmp_path):
    """The same loop broken at the input of the gain stage gives the same margin."""
    cell = (rendered / "cells" / "receptor.spice").read_text()
    at_gate = loop.run(rendered / "benches" / "loop.sp", write_header(tmp_path), rendered / "cells" / "receptor.spice",
                       tmp_path / "gate", 27.0)

    # move the gain-stage input off e and rename the nets so that the
    # edit breaks the MD1 gate wire instead
    moved = cell.replace("XMD1 d1 e tail VSS", "XMD1 d1 e_in tail VSS")
    assert moved != cell
    input_break = tmp_path / "input.spice"
    input_break.write_text(moved.replace(".subckt receptor VDD VSS OUT PHOTO IBIAS",
                                         ".subckt receptor_loop VDD VSS OUT PHOTO IBIAS e e_in"))
    deck = (rendered / "benches" / "loop.sp").read_text()
    deck = deck.replace(".include ../cells/receptor.spice",
                        f".include {tmp_path / 'header.spice'}\n.include {input_break}")
    folder = tmp_path / "input"
    spice.run(deck, folder, [])
    at_input = loop.figures(folder, 27.0)
    for suffix in SUFFIXES[1:]:
        assert at_input[f"pm_{suffix}_deg"] == pytest.approx(at_gate[f"pm_{suffix}_deg"], abs=3.0)
        assert at_input[f"ugf_{suffix}_hz"] == pytest.approx(at_gate[f"ugf_{suffix}_hz"], rel=0.1)


def write_header(folder):
    from rungm import corners
    path = Path(folder) / "header.spice"
    path.write_text(corners.header("tt"))
    return path


# ------------------------------------------------------------------
# The command under signoff
# ------------------------------------------------------------------
def test_command_needs_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main([]) == 1
    assert "SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR, SIGNOFF_TEMP not set" in capsys.readouterr().err


def test_command_fails_on_a_garbled_temperature(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27C")
    assert loop.main([]) == 1
    assert "SIGNOFF_TEMP is '27C', not a temperature" in capsys.readouterr().err


def test_failed_edit_fails_the_command(rendered, tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace("X4 OUT g VDD", "X4 OUT d1 VDD"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(write_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert loop.main(["--deck", str(rendered / "benches" / "loop.sp")]) == 1
    captured = capsys.readouterr()
    assert "drives OUT" in captured.err
    assert "pm_min_deg" not in captured.out


def test_missing_netlist_fails_the_command(rendered, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nothing.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(write_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert loop.main(["--deck", str(rendered / "benches" / "loop.sp")]) == 1
    assert "netlist not found" in capsys.readouterr().err


@pytest.mark.parametrize("row", ["nan 1 2", "inf 1 2", "x2 1 2", "-nan 1 2", "frequency v(photo) v(photo)"])
def test_ac_reader_refuses_a_row_that_is_not_numbers(tmp_path, row):
    path = tmp_path / loop.BASE_DATA
    path.write_text(f" frequency v(photo) v(photo)\n 1e6 0 -1e-6\n {row}\n")
    with pytest.raises(loop.LoopError):
        loop.read_ac(path, 3)


def test_ac_reader_takes_the_header_and_numbers(tmp_path):
    path = tmp_path / loop.BASE_DATA
    path.write_text(" frequency v(photo) v(photo)\n 1e6 0 -1e-6\n 2e6 0 -2e-6\n")
    assert loop.read_ac(path, 3) == [[1e6, 0.0, -1e-6], [2e6, 0.0, -2e-6]]
