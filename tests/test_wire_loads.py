import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wire_loads  # noqa: E402

from wire_loads import WireLoadError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "wire_loads"
EXTRACTED = CASES / "extracted.spice"
WIRED = CASES / "wired.spice"


def variant(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def table(extracted=EXTRACTED, wired=WIRED):
    ports, names, totals = wire_loads.extracted_wiring(extracted)
    return wire_loads.compare(ports, names, totals, wire_loads.lumped_loads(wired))


# VALUES

def test_values_with_scale_and_unit():
    assert wire_loads.spice_value("0.37f") == pytest.approx(0.37e-15)
    assert wire_loads.spice_value("2.209e-17") == pytest.approx(2.209e-17)
    assert wire_loads.spice_value("4.6fF") == pytest.approx(4.6e-15)
    assert wire_loads.spice_value("1.5p") == pytest.approx(1.5e-12)


def test_expression_with_parameter():
    assert wire_loads.expression_value("{3.5f*zmir_load}", {"zmir_load": 2.0}) == pytest.approx(7e-15)
    assert wire_loads.expression_value("{ 2 * 1.5f }", {}) == pytest.approx(3e-15)


@pytest.mark.parametrize("text", ["4.4x", "f", "1.2.3f", "1mil", "{3.5f*}", "{3.5f**2}", "{2f", "{1f+2f}"])
def test_garbled_value_fails(text):
    with pytest.raises(WireLoadError):
        wire_loads.expression_value(text, {"zmir_load": 1.0})


def test_unknown_parameter_fails():
    with pytest.raises(WireLoadError, match="no parameter zmir"):
        wire_loads.expression_value("{3.5f*zmir}", {"zmir_load": 1.0})


# TOTALS OF THE FIXTURE

def test_extracted_totals_count_couplings_on_both_nets():
    ports, names, totals = wire_loads.extracted_wiring(EXTRACTED)
    assert ports == ["in", "out", "hold", "vdd", "vss"]
    assert names["xamp_n"] == "xamp_n" and names["in"] == "IN"
    assert totals["in"] == pytest.approx(2.5e-15)
    assert totals["out"] == pytest.approx(5.5e-15)
    assert totals["xamp_n"] == pytest.approx(4.0e-15)
    assert totals["xamp_t"] == pytest.approx(1.75e-15)
    assert totals["hold"] == pytest.approx(20.25e-15)


def test_lumped_totals_follow_the_instance():
    totals = wire_loads.lumped_loads(WIRED)
    # CF and OUT both land on OUT, and scale=2 doubles Cw_out
    assert totals["in"] == pytest.approx(2.6e-15)
    assert totals["out"] == pytest.approx(5.3e-15)
    assert totals["xamp_n"] == pytest.approx(4.4e-15)
    assert totals["xamp_t"] == pytest.approx(1.75e-15)
    assert totals["vss"] == pytest.approx(13.05e-15)


def test_instance_parameter_overrides_default(tmp_path):
    wired = variant(tmp_path, WIRED, "VSS pixel_loads", "VSS pixel_loads scale=1")
    assert wire_loads.lumped_loads(wired)["out"] == pytest.approx(2.9e-15)


def test_known_differences():
    rows, left_out = table()
    assert [row[0] for row in rows] == ["IN", "OUT", "xamp_n", "xamp_t"]
    differences = {net: lumped - extracted for net, extracted, lumped in rows}
    assert differences["IN"] == pytest.approx(0.1)
    assert differences["OUT"] == pytest.approx(-0.2)
    assert differences["xamp_n"] == pytest.approx(0.4)
    assert differences["xamp_t"] == pytest.approx(0.0, abs=1e-9)
    assert left_out == ["HOLD", "VDD", "VSS"]
    assert wire_loads.worst(rows)[0] == "xamp_n"


# WORST NET

@pytest.mark.parametrize("rows", [
    [("a", 1.0, 1.2), ("b", 2.0, 1.5)],
    [("b", 2.0, 1.5), ("a", 1.0, 1.2)],
])
def test_worst_takes_the_larger_shortfall(rows):
    assert wire_loads.worst(rows)[0] == "b"


@pytest.mark.parametrize("rows", [
    [("a", 1.0, 1.5), ("b", 2.0, 1.8)],
    [("b", 2.0, 1.8), ("a", 1.0, 1.5)],
])
def test_worst_takes_the_larger_excess(rows):
    assert wire_loads.worst(rows)[0] == "a"


def test_no_rows_fails():
    with pytest.raises(WireLoadError, match="no nets"):
        wire_loads.worst([])


# NETS MISSING ON EITHER SIDE

def test_inner_net_without_a_load_counts_fully(tmp_path):
    wired = variant(tmp_path, WIRED, "Cw_t T VSS 1.75fF\n", "")
    rows, _ = table(wired=wired)
    net, extracted, lumped = wire_loads.worst(rows)
    assert net == "xamp_t"
    assert (extracted, lumped) == (pytest.approx(1.75), 0.0)


def test_lumped_net_absent_from_extraction_fails(tmp_path):
    wired = variant(tmp_path, WIRED, "xamp.T VSS", "xamp.TAIL VSS")
    with pytest.raises(WireLoadError, match="does not have: xamp_tail"):
        table(wired=wired)


def test_port_count_mismatch_fails(tmp_path):
    wired = variant(tmp_path, WIRED, "+ xamp.T VSS", "+ xamp.T")
    with pytest.raises(WireLoadError, match="5 nets on pixel_loads, which has 6 ports"):
        wire_loads.lumped_loads(wired)


# GARBLED OR MISSING INPUT

@pytest.mark.parametrize("source, old, new", [
    (WIRED, "4.4e-15", "4.4x"),
    (WIRED, "{2.4f*scale}", "{2.4f*scal}"),
    (WIRED, "1.75fF", "-1.75fF"),
    (EXTRACTED, "VSS 3f", "VSS 3q"),
    (EXTRACTED, "Cw7 HOLD xamp_t 0.25fF", "Cw7 HOLD xamp_t"),
])
def test_garbled_capacitor_fails(tmp_path, source, old, new):
    path = variant(tmp_path, source, old, new)
    extracted = path if source == EXTRACTED else EXTRACTED
    wired = path if source == WIRED else WIRED
    with pytest.raises(WireLoadError):
        table(extracted, wired)


def test_unparsed_extraction_line_fails(tmp_path):
    extracted = variant(tmp_path, EXTRACTED, "Cw0 IN OUT", "R0 IN OUT 10\nCw0 IN OUT")
    with pytest.raises(WireLoadError, match="not a device or a wiring capacitor"):
        wire_loads.extracted_wiring(extracted)


def test_unparsed_load_line_fails(tmp_path):
    wired = variant(tmp_path, WIRED, "Cw_in IN", "R_in IN VSS 10\nCw_in IN")
    with pytest.raises(WireLoadError, match="not a capacitor"):
        wire_loads.lumped_loads(wired)


def test_schematic_pixel_core_fails(tmp_path):
    extracted = variant(tmp_path, EXTRACTED, "* pixel_core, extracted by Magic\n", "* pixel_core\n")
    with pytest.raises(WireLoadError, match="no subcircuit pixel_core after the line"):
        wire_loads.extracted_wiring(extracted)


def test_missing_pixel_core_fails(tmp_path):
    extracted = variant(tmp_path, EXTRACTED, ".subckt pixel_core", ".subckt pixel_other")
    with pytest.raises(WireLoadError, match="no subcircuit pixel_core"):
        wire_loads.extracted_wiring(extracted)


def test_pixel_core_without_ends_fails(tmp_path):
    extracted = variant(tmp_path, EXTRACTED, ".ends pixel_core\n", "")
    with pytest.raises(WireLoadError, match="has no .ends"):
        wire_loads.extracted_wiring(extracted)


def test_missing_pixel_loads_fails(tmp_path):
    wired = variant(tmp_path, WIRED, ".subckt pixel_loads", ".subckt pixel_other")
    with pytest.raises(WireLoadError, match="no subcircuit pixel_loads"):
        wire_loads.lumped_loads(wired)


def test_missing_instance_fails(tmp_path):
    wired = variant(tmp_path, WIRED, "+ xamp.T VSS pixel_loads", "+ xamp.T VSS pixel_other")
    with pytest.raises(WireLoadError, match="0 instances of pixel_loads"):
        wire_loads.lumped_loads(wired)


def test_missing_files_fail(tmp_path):
    with pytest.raises(WireLoadError, match="no such netlist"):
        wire_loads.extracted_wiring(tmp_path / "cells.spice")
    with pytest.raises(WireLoadError, match="no such netlist"):
        wire_loads.lumped_loads(tmp_path / "pixel_wired.spice")


# COMMAND

def run_bench(netlist, wired=WIRED):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "wire_loads.py"), str(wired)],
                          env=environment, capture_output=True, text=True, check=False)


def test_command_prints_the_figure():
    result = run_bench(EXTRACTED)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == "wire_load_error_ff = 0.4"
    assert "Largest difference on xamp_n" in lines
    assert any(line.split()[:1] == ["xamp_t"] for line in lines)
    assert "HOLD VDD VSS" in result.stdout


def test_command_without_netlist_fails():
    result = run_bench(None)
    assert result.returncode == 1
    assert "SIGNOFF_NETLIST is not set" in result.stderr


def test_command_with_missing_loads_fails(tmp_path):
    result = run_bench(EXTRACTED, tmp_path / "pixel_wired.spice")
    assert result.returncode == 1
    assert "no such netlist" in result.stderr
    assert "wire_load_error_ff" not in result.stdout
