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
