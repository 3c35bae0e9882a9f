import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "layout"))

import merge_fingers  # noqa: E402

SCRIPT = HERE.parent / "layout" / "merge_fingers.py"
MAGIC = HERE / "cases" / "fingers_magic.spice"
SCHEMATIC = HERE / "cases" / "fingers_schematic.spice"
GARBLED = HERE / "cases" / "fingers_garbled.spice"


def merged_cell():
    text = merge_fingers.merge(MAGIC.read_text(), SCHEMATIC.read_text())[0]
    name, ports, elements = merge_fingers.subcircuit(text)
    devices = [merge_fingers.device(words) for words in elements if words[0][0] == "X"]
    capacitors = [(words[1], words[2], merge_fingers.number(words[3])) for words in elements if words[0][0] == "C"]
    return name, ports, devices, capacitors


def value(parameters, key):
    return merge_fingers.number(parameters[key])


def test_schematic_name_and_port_order():
    name, ports, _, _ = merged_cell()
    assert name == "cell"
    assert ports == ["vdd", "vss", "in", "out"]


def test_fingers_become_one_device_with_summed_sizes():
    # three fingers of 1, 2 and 4 um, the second with drain and source swapped,
    # so a finger counted twice or a swapped area would change the sums
    _, _, devices, _ = merged_cell()
    found = [d for d in devices if d[1][1:] == ["in", "vss", "vss"] and d[3]["l"] == "1u" and "out" in d[1]]
    assert len(found) == 1
    _, nodes, model, parameters = found[0]
    assert model == "sg13_hv_nmos"
    assert nodes[0] == "out"
    assert value(parameters, "w") == pytest.approx(7e-6)
    assert int(parameters["ng"]) == 3
    assert value(parameters, "ad") == pytest.approx(7.5e-12)
    assert value(parameters, "as") == pytest.approx(5.5e-12)
    assert value(parameters, "pd") == pytest.approx(19e-6)
    assert value(parameters, "ps") == pytest.approx(15e-6)


def test_unequal_length_or_nets_stay_apart():
    _, _, devices, _ = merged_cell()
    mos = [d for d in devices if d[2].startswith("sg13_hv")]
    assert len(mos) == 4
    long_one = [d for d in mos if d[3]["l"] == "2u"]
    assert len(long_one) == 1 and value(long_one[0][3], "w") == pytest.approx(2e-6)
    other_drain = [d for d in mos if d[1][0] == "mid"]
    assert len(other_drain) == 1 and int(other_drain[0][3]["ng"]) == 1
    assert len([d for d in mos if d[2] == "sg13_hv_pmos"]) == 1


def test_resistors_and_capacitors_kept():
    _, _, devices, capacitors = merged_cell()
    assert [d[1] for d in devices if d[2] == "rhigh"] == [["mid", "out", "vss"]]
    assert [d[1] for d in devices if d[2] == "cap_cmim"] == [["out", "vss"]]
    wiring = {frozenset((a, b)): farads for a, b, farads in capacitors}
    assert wiring[frozenset(("out", "vss"))] == pytest.approx(2e-15)
    assert wiring[frozenset(("in", "out"))] == pytest.approx(0.5e-15)
    # the resistor body's 1 fF and 3 fF in series
    assert wiring[frozenset(("in", "vss"))] == pytest.approx(0.75e-15)
    assert len(capacitors) == 3


def test_unlabelled_net_takes_the_schematic_name():
    _, _, devices, _ = merged_cell()
    assert not any("/" in node or node.startswith("n_") for d in devices for node in d[1])


def test_nets_that_would_share_a_name_fail():
    text = MAGIC.read_text().replace("X5 out in vdd vdd", "X5 xm1/D2 in vdd vdd")
    with pytest.raises(merge_fingers.NetlistError, match="share a name"):
        merge_fingers.merge(text, SCHEMATIC.read_text())


def test_other_ports_fail():
    text = MAGIC.read_text().replace(".subckt cell out in vss vdd", ".subckt cell out in vss")
    with pytest.raises(merge_fingers.NetlistError, match="ports"):
        merge_fingers.merge(text, SCHEMATIC.read_text())


@pytest.mark.parametrize("source", [
    GARBLED,
    HERE / "cases" / "no_such_netlist.spice",
])
def test_garbled_or_missing_input_fails(tmp_path, source):
    output = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(SCHEMATIC), str(output)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "merge_fingers:" in done.stderr
    assert not output.exists()


@pytest.mark.parametrize("card", [
    "X9 out in vss sg13_hv_nmos w=1u l=1u",
    "C9 out vss two",
    "V9 out vss 1",
])
def test_bad_card_fails(card):
    text = MAGIC.read_text().replace(".ends", card + "\n.ends")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text, SCHEMATIC.read_text())


REPEAT_MAGIC = HERE / "cases" / "fingers_repeat_magic.spice"
REPEAT_SCHEMATIC = HERE / "cases" / "fingers_repeat_schematic.spice"


def test_repeated_schematic_devices_keep_their_count():
    # six fingers of 1 um, drawn as two devices of three: one device of six
    # would carry one gate resistance where the two carry half of it each
    text = merge_fingers.merge(REPEAT_MAGIC.read_text(), REPEAT_SCHEMATIC.read_text())[0]
    _, _, elements = merge_fingers.subcircuit(text)
    devices = [merge_fingers.device(words) for words in elements if words[0][0] == "X"]
    assert len(devices) == 2
    for _, nodes, _, parameters in devices:
        assert nodes == ["vss", "g", "vss", "vss"]
        assert value(parameters, "w") == pytest.approx(3e-6)
        assert int(parameters["ng"]) == 3
        assert value(parameters, "ad") == pytest.approx(3e-12)
        assert value(parameters, "ps") == pytest.approx(12e-6)


def test_fingers_that_do_not_share_out_fail():
    text = REPEAT_MAGIC.read_text().replace(
        "X5 vss g vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=10u\n", "")
    with pytest.raises(merge_fingers.NetlistError, match="share out"):
        merge_fingers.merge(text, REPEAT_SCHEMATIC.read_text())


def test_repeats_of_unequal_size_fail():
    schematic = REPEAT_SCHEMATIC.read_text().replace("XC1 vss g vss vss sg13_hv_nmos w=3u", "XC1 vss g vss vss sg13_hv_nmos w=4u")
    with pytest.raises(merge_fingers.NetlistError, match="differ in size"):
        merge_fingers.merge(REPEAT_MAGIC.read_text(), schematic)
