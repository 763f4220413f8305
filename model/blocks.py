import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import interpolate

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from equations import ModelError  # noqa: E402

KIT_DEVICE = "sky130_fd_pr__"
OUT_POINTS = 241  # along OUT, for the ceiling and the transfer curve

# Pixel instances of the block deck, as the operating-point queries name them.
RESET_PIXEL = "xreset"
ACQUISITION_PIXEL = "xdrive_in"


# NETLIST

def flat_devices(path, cell):
    """Kit devices of a cell, flattened: (ngspice path below the cell, model, drain, gate, source, bulk).

    Inner nets of a leaf are named leaf.net, so only the cell's own ports keep the names that the roles use.
    """
    subcircuits = {}
    current = None
    for line in measure.spice_lines(path):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if tokens[1] in subcircuits:
                raise ModelError(f"{path}: subcircuit {tokens[1]} is defined twice")
            current = subcircuits[tokens[1]] = {"ports": [t for t in tokens[2:] if "=" not in t], "lines": []}
        elif tokens[0] == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(tokens)
    if cell not in subcircuits:
        raise ModelError(f"{path}: no subcircuit {cell}")

    devices = []

    def expand(name, prefix, nets):
        for tokens in subcircuits[name]["lines"]:
            if not tokens[0].startswith("x"):
                continue
            fields = [token for token in tokens[1:] if "=" not in token]
            model, nodes = fields[-1], fields[:-1]
            mapped = [nets.get(node, node if node in ("vdd", "vss") else f"{prefix}{node}") for node in nodes]
            if model.startswith(KIT_DEVICE) and ("fet" in model):
                if len(mapped) != 4:
                    raise ModelError(f"{path}: {tokens[0]} has {len(mapped)} terminals")
                devices.append((f"{prefix}{tokens[0]}", model, *mapped))
            elif model in subcircuits:
                inner = dict(zip(subcircuits[model]["ports"], mapped))
                expand(model, f"{prefix}{tokens[0]}.", inner)

    ports = subcircuits[cell]["ports"]
    expand(cell, "", dict(zip(ports, ports)))
    return devices


def _pick(devices, test, role):
    chosen = [device for device in devices if test(*device)]
    if not chosen:
        raise ModelError(f"no device of the pixel is the {role}")
    return chosen


def tail_top(devices):
    """Units of the VBRST stack at its top node, the one node that another device's channel meets.

    The stack's units can sit in series and in parallel, so only the units at the top carry the tail current between
    them.
    """
    stack = [device for device in devices if "nfet" in device[1] and device[3] == "vbrst" and device[2] != device[4]]
    if not stack:
        raise ModelError("no device of the pixel is the tail")
    nodes = {node for device in stack for node in (device[2], device[4])}
    others = {node for device in devices if device not in stack for node in (device[2], device[4])}
    tops = sorted(node for node in nodes - {"vss"} if node in others)
    if "vss" not in nodes or len(tops) != 1:
        raise ModelError(f"the tail does not run from VSS to one top node (it meets {', '.join(tops) or 'nothing'})")
    return [device for device in stack if tops[0] in (device[2], device[4])]


def pixel_roles(devices):
    """Fingers of each device that the model reads, found by what they connect to."""
    def active(path, model, d, g, s, b):
        return len({d, g, s}) > 1

    live = [device for device in devices if active(*device)]

    def pfet(model):
        return "pfet" in model

    def nfet(model):
        return "nfet" in model

    roles = {
        "input": _pick(live, lambda p, m, d, g, s, b: pfet(m) and g == "in" and "vdd" in (d, s), "input device"),
        "load": _pick(live, lambda p, m, d, g, s, b: nfet(m) and g == "vbn", "current-source load"),
        "pair_b": _pick(live, lambda p, m, d, g, s, b: nfet(m) and g == "vref" and "in" in (d, s), "pair's IN side"),
        "mirror_out": _pick(live, lambda p, m, d, g, s, b: pfet(m) and {d, s} == {"in", "vdd"} and g != "in",
                            "mirror output"),
    }
    roles["tail"] = tail_top(live)
    mirror_gates = {device[3] for device in roles["mirror_out"]}
    commons = {node for device in roles["pair_b"] for node in device[2:5:2] if node != "in"}
    if len(mirror_gates) != 1 or len(commons) != 1:
        raise ModelError("the mirror output or the pair's common source is not one net")
    mirror, common = mirror_gates.pop(), commons.pop()
    roles["mirror_in"] = _pick(live, lambda p, m, d, g, s, b: pfet(m) and g == mirror and {d, s} == {mirror, "vdd"},
                               "mirror diode")
    roles["pair_a"] = _pick(live, lambda p, m, d, g, s, b: nfet(m) and {d, s} == {mirror, common} and g not in (d, s),
                            "pair's mirror side")
    return roles


def ngspice_path(pixel, device):
    path, model = device[0], device[1]
    return f"@m.{pixel}.{path}.m{model}"


# DECKS

DEVICE_PARAMETERS = ["id", "gm", "gds"]
QUERIED = {
    RESET_PIXEL: {"pair_a": DEVICE_PARAMETERS, "pair_b": DEVICE_PARAMETERS, "mirror_in": DEVICE_PARAMETERS,
                  "mirror_out": DEVICE_PARAMETERS, "tail": ["id"]},  # the top units' gm is not the stack's
    ACQUISITION_PIXEL: {"input": DEVICE_PARAMETERS, "load": DEVICE_PARAMETERS},
}


def device_queries(roles):
    """A .control block that prints each finger's drain current, gm and gds as op_PIXEL_ROLE_FINGER_PARAM."""
    lines = [".control"]
    for pixel, names in QUERIED.items():
        for role, parameters in names.items():
            for finger, device in enumerate(roles[role]):
                for parameter in parameters:
                    label = f"op_{pixel}_{role}_{finger}_{parameter}"
                    lines.append(f"let {label} = {ngspice_path(pixel, device)}[{parameter}]")
                    lines.append(f'echo "{label} = $&{label}"')
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def write_decks(folder, header, netlist):
    roles = pixel_roles(flat_devices(netlist, "pixel_core"))
    folder = Path(folder)
    (folder / "queries.spice").write_text(device_queries(roles))
    deck = [
        "* Issapix model parameters at one corner",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'model_blocks.spice'}",
        ".include queries.spice",
        f".include {ROOT / 'benches' / 'model_analyses.spice'}",
        ".end",
    ]
    (folder / "blocks.sp").write_text("\n".join(deck) + "\n")
    return roles


def write_gain_deck(folder, header, netlist):
    """The gain bench's frames on the same netlist, with the sequencer's Icarus image linked into the run folder."""
    folder = Path(folder)
    image = ROOT / "build" / "rtl" / "sequencer.vvp"
    if not image.is_file():
        raise ModelError(f"{image} is not built")
    link = folder / "sequencer.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image)
    cosim = (ROOT / "spice" / "sequencer_cosim.spice").read_text()
    if "$ROOT/build/rtl/sequencer.vvp" not in cosim:
        raise ModelError("the sequencer wrapper no longer names its Icarus image as expected")
    (folder / "sequencer_cosim.spice").write_text(cosim.replace("$ROOT/build/rtl/sequencer.vvp", "./sequencer.vvp"))
    deck = [
        "* Issapix charge gain on transistors, for the model",
        f".include {header}",
        f".include {netlist}",
        ".include sequencer_cosim.spice",
        f".include {ROOT / 'benches' / 'single_pixel.spice'}",
        f".include {ROOT / 'benches' / 'tester.spice'}",
        f".include {ROOT / 'benches' / 'gain_frames.spice'}",
        ".end",
    ]
    (folder / "gain.sp").write_text("\n".join(deck) + "\n")


def run_ngspice(folder, deck):
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "error" in text.lower():
        bad = [line for line in text.splitlines() if "error" in line.lower()]
        raise ModelError(f"ngspice failed on {deck} (exit {result.returncode}): {'; '.join(bad[:3])}")
    return log


# RESULTS

PORT_VALUES = ["gm_port", "c_in_port", "g_out_port", "c_out_port", "cf_port", "c_hold_port", "c_read_port"]
LEVELS = ["v_in_reset", "v_out_reset", "v_vref", "v_vpre", "power_bias", "power_pixel", "power_pad", "reset_step",
          "sample_step"]


def read_devices(log, roles):
    names = [f"op_{pixel}_{role}_{finger}_{parameter}"
             for pixel, role_names in QUERIED.items() for role, parameters in role_names.items()
             for finger in range(len(roles[role])) for parameter in parameters]
    values = measure.read_values(log, names)
    totals = {}
    for pixel, role_names in QUERIED.items():
        for role, parameters in role_names.items():
            for parameter in parameters:
                # a finger drawn with drain and source swapped reports its current with the other sign
                totals[f"{role}_{parameter}"] = sum(abs(values[f"op_{pixel}_{role}_{finger}_{parameter}"])
                                                    for finger in range(len(roles[role])))
    return totals


def read_parameters(folder, roles):
    folder = Path(folder)
    log = folder / "blocks.log"
    parameters = measure.read_values(log, PORT_VALUES + LEVELS)
    parameters.update(read_devices(log, roles))
    for name in ["gm_port", "g_out_port", "cf_port", "c_in_port", "c_out_port", "c_hold_port", "c_read_port"]:
        if parameters[name] <= 0:
            raise ModelError(f"{name} is {parameters[name]:.4g}, which a working block cannot give")

    transfer = measure.read_columns(folder / "pad_transfer.txt")
    sweep = measure.read_columns(folder / "out_sweep.txt")
    noise = measure.read_columns(folder / "input_noise.txt")
    for table, columns in ((transfer, ["bus_level", "pad_level"]), (sweep, ["out_level", "out_current"]),
                           (noise, ["frequency", "input_density"])):
        missing = [column for column in columns if column not in table]
        if missing:
            raise ModelError(f"a block table lacks {', '.join(missing)}")
    parameters["bus_levels"] = transfer["bus_level"].tolist()
    parameters["pad_levels"] = transfer["pad_level"].tolist()

    # open-loop gain along OUT, from the slope of OUT's current
    out = sweep["out_level"]
    if out.size < 4 or np.any(np.diff(out) <= 0):
        raise ModelError("the OUT sweep needs four or more rising levels")
    fine = np.linspace(out[0], out[-1], OUT_POINTS)
    conductance = interpolate.CubicSpline(out, sweep["out_current"]).derivative()(fine)
    if not np.all(np.isfinite(conductance)) or np.any(conductance <= 0):
        raise ModelError("OUT's conductance is not positive along the sweep")
    parameters["out_levels"] = fine.tolist()
    parameters["open_loop_along_out"] = (parameters["gm_port"] / conductance).tolist()

    parameters["noise_frequency"] = noise["frequency"].tolist()
    parameters["input_noise_density"] = (noise["input_density"] ** 2).tolist()
    return parameters


def corner():
    names = ["SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD"):
        if not math.isfinite(float(values[name])):
            raise ModelError(f"{name} is not a number")
    return values
