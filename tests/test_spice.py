# ------------------------------------------------------------------
# test_spice.py    batch ngspice runner
# ------------------------------------------------------------------
import re
import signal

import pytest

from rungm import spice

DIVIDER = """* divider
V1 in 0 1.8
R1 in out 1k
R2 out 0 1k
.control
op
let vout = v(out)
print vout
{extra}
.endc
.end
"""


def stand_in(folder, lines, code=0):
    """A stand-in ngspice that prints lines and exits with code."""
    path = folder / "fake-ngspice"
    path.write_text("#!/bin/sh\ncat <<'EOF'\n" + "".join(line + "\n" for line in lines) + f"EOF\nexit {code}\n")
    path.chmod(0o755)
    return str(path)


# ------------------------------------------------------------------
# Runs and exit codes
# ------------------------------------------------------------------
def test_good_run(tmp_path):
    values = spice.run(DIVIDER.format(extra=""), tmp_path / "run", ["vout"])
    assert values["vout"] == pytest.approx(0.9, rel=1e-6)
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()
    assert ".option seed=1" in (tmp_path / "run" / "deck.sp").read_text()


def test_run_takes_the_kit_compatibility_mode(tmp_path):
    spice.run(DIVIDER.format(extra=""), tmp_path / "run", ["vout"])
    log = (tmp_path / "run" / "ngspice.log").read_text()
    assert "Compatibility modes selected: hs a" in log
    assert "No compatibility mode selected" not in log


def test_missing_simulator(tmp_path):
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(DIVIDER.format(extra=""), tmp_path / "run", ["vout"], executable="nokit-ngspice")


def test_deck_ngspice_cannot_run_exits_1(tmp_path):
    deck = DIVIDER.format(extra="").replace("V1 in 0 1.8", ".include /nonexistent/models.spice\nV1 in 0 1.8")
    with pytest.raises(spice.SpiceError, match="exited with 1,"):
        spice.run(deck, tmp_path / "run", ["vout"])


@pytest.mark.parametrize("code", [1, 2, 3])
def test_non_zero_exit(tmp_path, code):
    fake = stand_in(tmp_path, ["vout = 9.000000e-01"], code)
    with pytest.raises(spice.SpiceError, match=f"exited with {code},"):
        spice.run(DIVIDER.format(extra=""), tmp_path / "run", ["vout"], executable=fake)


def test_exit_by_signal(tmp_path):
    fake = tmp_path / "fake-ngspice"
    fake.write_text("#!/bin/sh\necho 'vout = 9.000000e-01'\nkill -SEGV $$\n")
    fake.chmod(0o755)
    with pytest.raises(spice.SpiceError, match=f"exited with {-signal.SIGSEGV},"):
        spice.run(DIVIDER.format(extra=""), tmp_path / "run", ["vout"], executable=str(fake))


# ------------------------------------------------------------------
# Errors in the log
# ------------------------------------------------------------------
def test_ngspice_error(tmp_path):
    deck = DIVIDER.format(extra="").replace("R2 out 0 1k", "X2 out 0 nosuchcell")
    with pytest.raises(spice.SpiceError, match="deck.sp"):
        spice.run(deck, tmp_path / "run", ["vout"])


def test_error_with_zero_exit(tmp_path):
    # ngspice goes on, and exits 0, after a control line names a missing vector
    deck = DIVIDER.format(extra="print nosuchvec")
    with pytest.raises(spice.SpiceError, match="ngspice error: .*nosuchvec"):
        spice.run(deck, tmp_path / "run", ["vout"])


def test_floating_node(tmp_path):
    # ngspice 45 warns of the singular matrix, falls back to a transient op, prints vout and exits 0
    deck = DIVIDER.format(extra="").replace("R2 out 0 1k", "R2 out 0 1k\nC1 out float 1p")
    with pytest.raises(spice.SpiceError, match="ngspice error: Warning: singular matrix: +check node float"):
        spice.run(deck, tmp_path / "run", ["vout"])


def test_runaway_transient(tmp_path):
    deck = """* runaway node
R1 x 0 1k
C1 x 0 1p
B1 0 x I = 1m + v(x) * v(x) / 1k
.control
tran 0.1n 20n uic
let vx = v(x)[1]
print vx
.endc
.end
"""
    with pytest.raises(spice.SpiceError, match="exited with 1,"):
        spice.run(deck, tmp_path / "run", ["vx"])


# An aborted run also prints an error line and exits 1, so these lines go through a stand-in
# that exits 0 and prints one of them, to test each pattern alone.
@pytest.mark.parametrize("line", [
    pytest.param("tran simulation(s) aborted", id="tran-aborted"),
    pytest.param("op simulation(s) aborted", id="op-aborted"),
    pytest.param('doAnalyses: TRAN:  Timestep too small; time = 2.39881e-09, timestep = 7.96135e-22: '
                 'trouble with node "x"', id="tran-timestep"),
    pytest.param('doAnalyses: OP:  Timestep too small; trouble with node "x"', id="op-timestep"),
])
def test_aborted_analysis_with_zero_exit(tmp_path, line):
    fake = stand_in(tmp_path, ["", line, "", "vout = 9.000000e-01"])
    with pytest.raises(spice.SpiceError, match=f"ngspice error: {re.escape(line)}$"):
        spice.run(DIVIDER.format(extra=""), tmp_path / "run", ["vout"], executable=fake)


# ------------------------------------------------------------------
# Seed
# ------------------------------------------------------------------
RANDOM = """* random source
.param level = agauss(0, 1, 1)
V1 in 0 {level}
R1 in 0 1k
.control
op
let drawn = v(in)
print drawn
.endc
.end
"""


def test_seed_is_the_second_line(tmp_path):
    spice.run(DIVIDER.format(extra=""), tmp_path / "run", ["vout"], seed=7)
    lines = (tmp_path / "run" / "deck.sp").read_text().splitlines()
    assert lines[:3] == ["* divider", ".option seed=7", "V1 in 0 1.8"]


def test_seed_reaches_ngspice(tmp_path):
    # ngspice draws agauss afresh on every run of a deck without a seed
    first = spice.run(RANDOM, tmp_path / "first", ["drawn"], seed=1)["drawn"]
    again = spice.run(RANDOM, tmp_path / "again", ["drawn"], seed=1)["drawn"]
    other = spice.run(RANDOM, tmp_path / "other", ["drawn"], seed=2)["drawn"]
    assert again == first
    assert other != first


# ------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------
def test_missing_value(tmp_path):
    with pytest.raises(spice.SpiceError, match="no value printed for gain"):
        spice.run(DIVIDER.format(extra=""), tmp_path / "run", ["vout", "gain"])


def test_garbled_value(tmp_path):
    deck = DIVIDER.format(extra='echo "gain = 2.5x"')
    with pytest.raises(spice.SpiceError, match="unparsed value for gain"):
        spice.run(deck, tmp_path / "run", ["vout", "gain"])


def test_value_not_finite(tmp_path):
    deck = DIVIDER.format(extra='echo "gain = nan"')
    with pytest.raises(spice.SpiceError, match="unparsed value for gain"):
        spice.run(deck, tmp_path / "run", ["vout", "gain"])


@pytest.mark.parametrize("first, second", [("2.5", "2.6"), ("2.6", "2.5")])
def test_value_printed_twice_differently(tmp_path, first, second):
    deck = DIVIDER.format(extra=f'echo "gain = {first}"\necho "gain = {second}"')
    with pytest.raises(spice.SpiceError, match="gain printed twice, as .* and "):
        spice.run(deck, tmp_path / "run", ["vout", "gain"])


def test_value_printed_twice_alike(tmp_path):
    deck = DIVIDER.format(extra='echo "gain = 2.5"\necho "gain = 2.50"')
    values = spice.run(deck, tmp_path / "run", ["vout", "gain"])
    assert values["gain"] == 2.5


def test_parse_keeps_order_of_disagreement():
    with pytest.raises(spice.SpiceError, match="as 1 and 3"):
        spice.parse_values(["gain = 1", "gain = 3"], ["gain"], "deck.sp")
    with pytest.raises(spice.SpiceError, match="as 3 and 1"):
        spice.parse_values(["gain = 3", "gain = 1"], ["gain"], "deck.sp")


# ------------------------------------------------------------------
# Schematic deck
# ------------------------------------------------------------------
BENCH = """* bench title
.include ../cells/divider.spice
V1 in 0 1.8
.end
"""


def test_schematic_deck_places_models_and_cell():
    deck = spice.schematic_deck(BENCH, ".subckt divider a b\n.ends\n", "* tt\n.temp 27\n").splitlines()
    assert deck == ["* bench title", "* tt", ".temp 27", ".subckt divider a b", ".ends", "V1 in 0 1.8", ".end"]


@pytest.mark.parametrize("bench, count", [
    (BENCH.replace(".include ../cells/divider.spice\n", ""), 0),
    (BENCH.replace(".include ../cells/divider.spice", ".include ../cells/divider.spice\n.include ../cells/other.spice"), 2),
])
def test_schematic_deck_needs_one_cell_include(bench, count):
    with pytest.raises(spice.SpiceError, match=f"the bench has {count} lines"):
        spice.schematic_deck(bench, "", "")
