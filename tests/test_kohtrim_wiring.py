import subprocess
import sys

import pytest

from conftest import ROOT
from kohtrim import wiring
from kohtrim.wiring import WiringError

CASES = ROOT / "tests/cases"
EXTRACTED = ROOT / "tests/fixtures/cap_array_extracted.spice"


def femtofarads(path, *nets):
    return {net: value * 1e15 for net, value in wiring.wiring(path, nets).items()}


# SUMS BY HAND
def test_net_in_pieces_by_hand():
    assert femtofarads(CASES / "wiring_ramp.spice", "RAMP")["RAMP"] == pytest.approx(5 + 1.5 + 2)


def test_net_with_a_trailing_underscore_is_another_net():
    assert femtofarads(CASES / "wiring_ramp.spice", "RAMP_")["RAMP_"] == pytest.approx(9)


@pytest.mark.parametrize("net", ["ramp", "Ramp"])
def test_net_names_are_read_in_any_case(net):
    assert femtofarads(CASES / "wiring_ramp.spice", net)[net] == pytest.approx(8.5)


def test_capacitor_between_pieces_of_one_net_is_left_out():
    assert femtofarads(CASES / "wiring_same_net.spice", "RAMP")["RAMP"] == 0


@pytest.mark.parametrize("nets", [("RAMP", "OUT"), ("OUT", "RAMP")])
def test_capacitor_between_two_measured_nets_counts_on_each(nets):
    assert femtofarads(CASES / "wiring_two_nets.spice", *nets) == {"RAMP": pytest.approx(4), "OUT": pytest.approx(5)}


@pytest.mark.parametrize("node, net, on", [
    ("RAMP", "ramp", True),
    ("ramp__label0xt1", "ramp", True),
    ("RAMP___label0xt1", "ramp", False),
    ("RAMP___label0xt1", "ramp_", True),
    ("RAMPB__label0xt1", "ramp", False),
    ("RAMP__", "ramp", False),
    ("xcore_ns__a_6424_0n13", "xcore_ns", True),
    ("xcore_ns__a_6424_0n13", "ns", False),
])
def test_nodes_of_a_net(node, net, on):
    assert wiring.on_net(node, net) is on


@pytest.mark.parametrize("text, value", [("5.4148e-15", 5.4148e-15), ("21.6592f", 21.6592e-15), ("2F", 2e-15),
                                         (".5p", 0.5e-12), ("1meg", 1e6), ("3", 3.0)])
def test_values_with_and_without_a_scale(text, value):
    assert wiring.farads(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1,63941e-15", "f", "5e-15x", "e-15", ""])
def test_garbled_values_are_refused(text):
    with pytest.raises(ValueError):
        wiring.farads(text)


# AGAINST THE CAP_ARRAY BENCH
def test_ramp_of_the_extracted_cap_array():
    # Four pieces of RAMP with 5.4148 fF to VSS and 1.63941 fF to the substrate each. The cap_array bench
    # gave 28 fF more on the extracted array than on the schematic, 21.7 fF to VSS and 6.6 fF to the substrate.
    found = femtofarads(EXTRACTED, "RAMP", "VSS")
    assert found["RAMP"] == pytest.approx(4 * (5.4148 + 1.63941))
    assert found["RAMP"] == pytest.approx(21.7 + 6.6, abs=0.2)
    assert found["VSS"] == pytest.approx(4 * (5.4148 + 4.05422))


# INPUTS THAT MUST FAIL
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WiringError, match="none.spice is missing"):
        wiring.wiring(tmp_path / "none.spice", ["RAMP"])


@pytest.mark.parametrize("net", ["CLK", "RAM"])
def test_net_that_no_element_touches_fails(net):
    with pytest.raises(WiringError, match=f"no element touches the net {net}$"):
        wiring.wiring(CASES / "wiring_ramp.spice", [net])


def test_port_without_an_element_fails():
    with pytest.raises(WiringError, match="no element touches the net OUT"):
        wiring.wiring(CASES / "wiring_same_net.spice", ["OUT"])


def test_garbled_value_fails_with_its_line():
    with pytest.raises(WiringError, match=r"wiring_garbled_value.spice:4: the value '1,63941e-15' of Cw1"):
        wiring.wiring(CASES / "wiring_garbled_value.spice", ["RAMP"])


@pytest.mark.parametrize("case, fields", [("wiring_short_card.spice", 3), ("wiring_long_card.spice", 5)])
def test_capacitor_with_the_wrong_number_of_fields_fails(case, fields):
    with pytest.raises(WiringError, match=f"{case}:4: Cw1 has {fields} fields"):
        wiring.wiring(CASES / case, ["RAMP"])


def test_netlist_of_two_subcircuits_fails():
    with pytest.raises(WiringError, match="defines 2 subcircuits"):
        wiring.wiring(CASES / "wiring_two_subcircuits.spice", ["RAMP"])


# COMMAND
def command(*arguments):
    return subprocess.run([sys.executable, "-m", "kohtrim.wiring", *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT)


def test_command_prints_each_net_in_femtofarads():
    run = command(CASES / "wiring_two_nets.spice", "RAMP", "OUT")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["RAMP = 4.000 fF", "OUT = 5.000 fF"]


@pytest.mark.parametrize("arguments, message", [
    (("none.spice", "RAMP"), "none.spice is missing"),
    ((CASES / "wiring_ramp.spice", "RAMP", "CLK"), "no element touches the net CLK"),
    ((CASES / "wiring_garbled_value.spice", "RAMP"), "is no capacitance"),
    ((CASES / "wiring_short_card.spice", "RAMP"), "has 3 fields"),
])
def test_command_fails_without_a_figure(arguments, message):
    run = command(*arguments)
    assert run.returncode == 1
    assert run.stdout == ""
    assert message in run.stderr


def test_command_without_a_net_fails():
    run = command(CASES / "wiring_ramp.spice")
    assert run.returncode == 2 and run.stdout == ""
