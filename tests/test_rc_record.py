import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rc_record  # noqa: E402

# two heads of 4 ohm each into a 1 ohm wire, and a 2 ohm bridge between the
# heads: the current splits evenly, so the bridge carries none
NETWORK = """
Rw0 net__t0 net__n0 4.0
Rw1 net__t1 net__n0 4.0
Rw2 net__t0 net__t1 2.0
Rw3 net__n0 net 1.0
Rw4 other__t0 other 50.0
X0 net__t0 net__t1 vss rhigh w=3.5u l=104.8u
C0 net__n0 0 1f
"""


def test_known_network():
    resistors, devices = rc_record.parse_netlist(NETWORK)
    assert len(resistors) == 5 and len(devices) == 1
    assert rc_record.size(devices[0], "l") == 104.8
    # each head carries half an ampere through 4 ohm, then 1 ohm: 2 + 1
    value = rc_record.effective_resistance(resistors, "net", ["net__t0", "net__t1"], ["net"])
    assert value == pytest.approx(3.0, rel=1e-9)
    # out of the port evenly at both heads, the same path seen from the other end
    value = rc_record.effective_resistance(resistors, "net", ["net"], ["net__t0", "net__t1"])
    assert value == pytest.approx(3.0, rel=1e-9)
    # one head alone: 4 ohm in parallel with 2 + 4, then 1 ohm
    network = rc_record.Network(resistors, "net", "net")
    assert network.two_point("net__t0") == pytest.approx(1.0 + 4.0 * 6.0 / 10.0, rel=1e-9)


def test_a_factor_of_two_fails():
    resistors, _ = rc_record.parse_netlist(NETWORK.replace("Rw3 net__n0 net 1.0", "Rw3 net__n0 net 2.0"))
    value = rc_record.effective_resistance(resistors, "net", ["net__t0", "net__t1"], ["net"])
    assert value != pytest.approx(3.0, rel=0.01)


@pytest.mark.parametrize("line", ["Rw9 net__n0 net", "Rw9 net__n0 net 1.0k", "Rw9 net__n0 net -1", "Q0 a b c npn"])
def test_garbled_input_fails(line):
    with pytest.raises(ValueError):
        rc_record.parse_netlist(NETWORK + line + "\n")


def test_raw_values_must_match_variables(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Title: op\nVariables:\n\t0\tv(vdd)\tvoltage\n\t1\tv(a)\tvoltage\nValues:\n 0\t3.3\n")
    with pytest.raises(ValueError):
        rc_record.read_raw(raw)
