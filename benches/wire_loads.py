import math
import os
import re
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
WIRED = ROOT / "spice" / "pixel_wired.spice"
MARKER = "* pixel_core, extracted by Magic"
COMPARED_PORTS = ("in", "out")

# measure.spice_number takes any trailing letters, as SPICE does, so a value is held to a scale and a farad first.
_VALUE = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpfa])?f?")
_NAME = re.compile(r"[a-z_][a-z0-9_]*")


class WireLoadError(Exception):
    pass


# VALUES

def spice_value(text):
    """A plain SPICE number with an optional scale and an optional farad unit (0.37f, 2.2e-17, 4.6fF)."""
    if not _VALUE.fullmatch(text.strip().lower()):
        raise WireLoadError(f"not a capacitance: {text}")
    return measure.spice_number(text)


def expression_value(text, parameters):
    """A value, or a braced product of values and parameters such as {3.5f*zmir_load}."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_value(text)
    value = 1.0
    for factor in text[1:-1].lower().split("*"):
        factor = factor.strip()
        if _NAME.fullmatch(factor):
            if factor not in parameters:
                raise WireLoadError(f"no parameter {factor} in {text}")
            value *= parameters[factor]
        else:
            try:
                value *= spice_value(factor)
            except WireLoadError:
                raise WireLoadError(f"not a product of values and parameters: {text}") from None
    return value


def capacitance(text, parameters, where):
    try:
        value = expression_value(text, parameters)
    except WireLoadError as error:
        raise WireLoadError(f"{where}: {error}") from None
    if not math.isfinite(value) or value < 0:
        raise WireLoadError(f"{where}: {text} is not a capacitance")
    return value


# NETLISTS

def logical_lines(path):
    """(line number, text) of each statement, continuations joined and blank lines dropped."""
    path = Path(path)
    if not path.is_file():
        raise WireLoadError(f"{path}: no such netlist")
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise WireLoadError(f"{path}:{number}: continuation without a statement")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def subcircuit(lines, name, path, marker=None):
    """Ports, parameters and body lines of one .subckt, optionally only where a marker comment comes just before."""
    found = []
    for index, (number, line) in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            if marker is None or (index > 0 and lines[index - 1][1] == marker):
                found.append(index)
    if not found:
        after = f" after the line '{marker}'" if marker else ""
        raise WireLoadError(f"{path}: no subcircuit {name}{after}")
    if len(found) > 1:
        raise WireLoadError(f"{path}: subcircuit {name} is defined {len(found)} times")

    start = found[0]
    header = [token for token in lines[start][1].split()[2:] if token.lower() != "params:"]
    ports = [token for token in header if "=" not in token]
    settings = [token for token in header if "=" in token]
    if header[:len(ports)] != ports:
        raise WireLoadError(f"{path}:{lines[start][0]}: a port follows the parameters")
    body = []
    for number, line in lines[start + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            return ports, parameters_of(settings, {}, f"{path}:{lines[start][0]}"), body
        if keyword == ".subckt":
            break
        if not line.startswith("*"):
            body.append((number, line))
    raise WireLoadError(f"{path}: subcircuit {name} has no .ends")


def parameters_of(settings, outer, where):
    values = {}
    for setting in settings:
        name, _, text = setting.partition("=")
        if not name or not text:
            raise WireLoadError(f"{where}: unreadable parameter {setting}")
        try:
            values[name.lower()] = expression_value(text, outer)
        except WireLoadError as error:
            raise WireLoadError(f"{where}: {error}") from None
    return values


def extracted_wiring(path):
    """Ports of the extracted pixel_core, every net it names, and each net's total wiring capacitance (F).

    A coupling Cw counts on both of its nets. X lines are devices, MIM capacitors included, and are not wiring.
    """
    ports, _, body = subcircuit(logical_lines(path), "pixel_core", path, MARKER)
    names = {port.lower(): port for port in ports}
    totals = {}
    for number, line in body:
        tokens = line.split()
        where = f"{path}:{number}"
        if tokens[0].lower().startswith("cw"):
            if len(tokens) != 4:
                raise WireLoadError(f"{where}: a wiring capacitor has two nets and a value: {line}")
            value = capacitance(tokens[3], {}, where)
            nets = tokens[1:3]
            if nets[0].lower() == nets[1].lower():
                raise WireLoadError(f"{where}: {tokens[0]} has both ends on {nets[0]}")
            for net in nets:
                names.setdefault(net.lower(), net)
                totals[net.lower()] = totals.get(net.lower(), 0.0) + value
        elif tokens[0].lower().startswith("x"):
            fields = [token for token in tokens[1:] if "=" not in token]
            if len(fields) < 2:
                raise WireLoadError(f"{where}: a device without nets: {line}")
            for net in fields[:-1]:
                names.setdefault(net.lower(), net)
        else:
            raise WireLoadError(f"{where}: not a device or a wiring capacitor: {line}")
    return [port.lower() for port in ports], names, totals


def flattened(net):
    """The extraction's name of a pixel_wired net: xreset.Z is xreset_z."""
    return net.lower().replace(".", "_")


def lumped_loads(path):
    """Each net's total lumped capacitance (F) of pixel_loads, as pixel_wired connects it."""
    lines = logical_lines(path)
    _, _, wired = subcircuit(lines, "pixel_wired", path)
    instances = []
    for number, line in wired:
        fields = [token for token in line.split() if "=" not in token]
        if fields[0].lower().startswith("x") and fields[-1].lower() == "pixel_loads":
            instances.append((number, line))
    if len(instances) != 1:
        raise WireLoadError(f"{path}: pixel_wired has {len(instances)} instances of pixel_loads, not one")
    number, line = instances[0]
    tokens = line.split()[1:]
    nets = [token for token in tokens if "=" not in token][:-1]
    settings = [token for token in tokens if "=" in token]

    ports, defaults, body = subcircuit(lines, "pixel_loads", path)
    if len(nets) != len(ports):
        raise WireLoadError(f"{path}:{number}: {len(nets)} nets on pixel_loads, which has {len(ports)} ports")
    parameters = {**defaults, **parameters_of(settings, {}, f"{path}:{number}")}
    connected = {port.lower(): flattened(net) for port, net in zip(ports, nets)}

    totals = {}
    for number, line in body:
        tokens = line.split(None, 3)
        where = f"{path}:{number}"
        if not tokens[0].lower().startswith("c") or len(tokens) != 4:
            raise WireLoadError(f"{where}: not a capacitor between two ports: {line}")
        value = capacitance(tokens[3], parameters, where)
        ends = []
        for port in tokens[1:3]:
            if port.lower() not in connected:
                raise WireLoadError(f"{where}: {port} is not a port of pixel_loads")
            ends.append(connected[port.lower()])
        if ends[0] == ends[1]:
            raise WireLoadError(f"{where}: {tokens[0]} has both ends on {ends[0]}")
        for net in ends:
            totals[net] = totals.get(net, 0.0) + value
    return totals


# COMPARISON

def compare(ports, names, extracted, lumped):
    """Rows (net, extracted fF, lumped fF) of IN, OUT and every inner net, and the port nets left out."""
    absent = sorted(net for net in lumped if net not in names)
    if absent:
        raise WireLoadError(f"lumped loads on nets that the extraction does not have: {', '.join(absent)}")
    for port in COMPARED_PORTS:
        if port not in ports:
            raise WireLoadError(f"the extracted pixel_core has no port {port.upper()}")
    inner = sorted(net for net in names if net not in ports)
    rows = [(names[net], extracted.get(net, 0.0) * 1e15, lumped.get(net, 0.0) * 1e15)
            for net in [*COMPARED_PORTS, *inner]]
    left_out = [names[port] for port in ports if port not in COMPARED_PORTS]
    return rows, left_out


def worst(rows):
    """The row with the largest absolute difference between lumped and extracted."""
    if not rows:
        raise WireLoadError("no nets to compare")
    return max(rows, key=lambda row: abs(row[2] - row[1]))


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise WireLoadError("SIGNOFF_NETLIST is not set")
    wired = Path(sys.argv[1]) if len(sys.argv) > 1 else WIRED
    ports, names, extracted = extracted_wiring(netlist)
    rows, left_out = compare(ports, names, extracted, lumped_loads(wired))

    print(f"Wire loads of {wired.name} against the extracted pixel_core, in fF")
    print(f"{'net':<18}{'extracted':>11}{'lumped':>11}{'difference':>12}")
    for net, extraction, lumped in rows:
        print(f"{net:<18}{extraction:>11.3f}{lumped:>11.3f}{lumped - extraction:>+12.3f}")
    print(f"Port nets other than IN and OUT are the channel's and are not compared: {' '.join(left_out)}")
    net, extraction, lumped = worst(rows)
    print(f"Largest difference on {net}")
    print(f"wire_load_error_ff = {abs(lumped - extraction):.4g}")


if __name__ == "__main__":
    try:
        main()
    except WireLoadError as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        sys.exit(1)
