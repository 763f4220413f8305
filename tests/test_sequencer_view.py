import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

VIEW = ROOT / "spice" / "sequencer_cosim.spice"
OUTPUTS = ["tp_hi3", "tp_hi2", "tp_hi1", "tp_hi0", "col_en3", "col_en2", "col_en1", "col_en0",
           "prech", "sample", "preset", "rst"]


def output_resistors(path):
    """Bridge node of the resistor on each output pin, with node names folded to one case as ngspice does."""
    lines = measure.spice_lines(path)
    header = next((line.split() for line in lines if line.startswith(".subckt ")), None)
    if header is None:
        raise ValueError(f"{path}: no .subckt line")
    pins = set(header[2:])
    found = {}
    for line in lines:
        fields = line.split()
        if not fields[0].startswith("r"):
            continue
        if len(fields) != 4:
            raise ValueError(f"{path}: unparsed resistor line: {line}")
        name, first, second = fields[:3]
        for pin, other in ((second, first), (first, second)):
            if pin in pins and pin in OUTPUTS:
                found[pin] = (name, other)
                break
    return found


def shorted(path):
    return sorted(name for pin, (name, other) in output_resistors(path).items() if other == pin)


def variant(tmp_path, text):
    path = tmp_path / "sequencer_cosim.spice"
    path.write_text(text)
    return path


def test_every_output_has_its_resistor():
    assert sorted(output_resistors(VIEW)) == sorted(OUTPUTS)


def test_no_output_resistor_has_both_ends_on_one_node():
    assert shorted(VIEW) == []


def test_bridge_nodes_are_all_distinct():
    bridge = [other for _, other in output_resistors(VIEW).values()]
    assert len(set(bridge)) == 12


def test_a_pin_named_like_its_bridge_node_is_caught(tmp_path):
    text = VIEW.read_text().replace("rrst drive_rst RST", "rrst rst RST").replace("rsample drive_sample", "rsample SAMPLE")
    assert shorted(variant(tmp_path, text)) == ["rrst", "rsample"]


def test_a_view_without_subcircuit_fails(tmp_path):
    with pytest.raises(ValueError, match="no .subckt"):
        output_resistors(variant(tmp_path, "rrst rst RST 500\n"))


def test_a_garbled_resistor_line_fails(tmp_path):
    with pytest.raises(ValueError, match="unparsed"):
        output_resistors(variant(tmp_path, ".subckt sequencer RST VSS\nrrst drive_rst RST\n.ends\n"))
