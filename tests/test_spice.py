# ------------------------------------------------------------------
# test_spice.py    batch ngspice runner
# ------------------------------------------------------------------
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


def test_good_run(tmp_path):
    values = spice.run(DIVIDER.format(extra=""), tmp_path / "run", ["vout"])
    assert values["vout"] == pytest.approx(0.9, rel=1e-6)
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()
    assert ".option seed=1" in (tmp_path / "run" / "deck.sp").read_text()


def test_ngspice_error(tmp_path):
    deck = DIVIDER.format(extra="").replace("R2 out 0 1k", "X2 out 0 nosuchcell")
    with pytest.raises(spice.SpiceError, match="deck.sp"):
        spice.run(deck, tmp_path / "run", ["vout"])


def test_missing_value(tmp_path):
    with pytest.raises(spice.SpiceError, match="no value printed for gain"):
        spice.run(DIVIDER.format(extra=""), tmp_path / "run", ["vout", "gain"])


def test_garbled_value(tmp_path):
    deck = DIVIDER.format(extra='echo "gain = 2.5x"')
    with pytest.raises(spice.SpiceError, match="unparsed value for gain"):
        spice.run(deck, tmp_path / "run", ["vout", "gain"])


def test_non_zero_exit(tmp_path):
    fake = tmp_path / "fake-ngspice"
    fake.write_text("#!/bin/sh\necho 'vout = 0.9'\nexit 3\n")
    fake.chmod(0o755)
    with pytest.raises(spice.SpiceError, match="exited with 3"):
        spice.run(DIVIDER.format(extra=""), tmp_path / "run", ["vout"], executable=str(fake))


def test_missing_simulator(tmp_path):
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(DIVIDER.format(extra=""), tmp_path / "run", ["vout"], executable="nokit-ngspice")


def test_error_with_zero_exit(tmp_path):
    # ngspice goes on, and exits 0, after a control line names a missing vector
    deck = DIVIDER.format(extra="print nosuchvec")
    with pytest.raises(spice.SpiceError, match="ngspice error: .*nosuchvec"):
        spice.run(deck, tmp_path / "run", ["vout"])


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
