import re
from pathlib import Path

import pytest

VIEW = Path(__file__).resolve().parents[1] / "spice" / "sequencer_cosim.spice"
OUTPUTS = ["TP_HI3", "TP_HI2", "TP_HI1", "TP_HI0", "COL_EN3", "COL_EN2", "COL_EN1", "COL_EN0",
           "PRECH", "SAMPLE", "PRESET", "RST"]


def output_resistors(text):
    """Name, bridge node and pin of each resistor that ends on an output pin, nodes as ngspice folds them."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    header = next((line for line in lines if line.lower().startswith(".subckt ")), None)
    if header is None:
        raise ValueError("no .subckt line")
    pins = {pin.lower() for pin in header.split()[2:]}
    found = {}
    for line in lines:
        fields = line.split()
        if not fields or not re.match(r"r", fields[0], re.IGNORECASE):
            continue
        if len(fields) != 4:
            raise ValueError(f"unparsed resistor line: {line}")
        name, first, second = (field.lower() for field in fields[:3])
        for pin, other in ((second, first), (first, second)):
            if pin in pins and pin in {output.lower() for output in OUTPUTS}:
                found[pin] = (name, other)
                break
    return found


def shorted(text):
    return sorted(name for pin, (name, other) in output_resistors(text).items() if other == pin)


def test_every_output_has_its_resistor():
    found = output_resistors(VIEW.read_text())
    assert sorted(found) == sorted(output.lower() for output in OUTPUTS)


def test_no_output_resistor_has_both_ends_on_one_node():
    assert shorted(VIEW.read_text()) == []


def test_bridge_nodes_are_all_distinct():
    found = output_resistors(VIEW.read_text())
    bridge = [other for _, other in found.values()]
    assert len(set(bridge)) == 12


def test_a_pin_named_like_its_bridge_node_is_caught():
    text = VIEW.read_text().replace("rrst drive_rst RST", "rrst rst RST").replace("rsample drive_sample", "rsample SAMPLE")
    assert shorted(text) == ["rrst", "rsample"]


def test_a_view_without_subcircuit_fails():
    with pytest.raises(ValueError, match="no .subckt"):
        output_resistors("rrst rst RST 500\n")


def test_a_garbled_resistor_line_fails():
    with pytest.raises(ValueError, match="unparsed"):
        output_resistors(".subckt sequencer RST VSS\nrrst drive_rst RST\n.ends\n")
