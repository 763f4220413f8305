import math
import re
from pathlib import Path

import numpy as np

ELECTRON = 1.602176634e-19  # C
BOLTZMANN = 1.380649e-23  # J/K

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class MeasureError(Exception):
    pass


# LOG READING

def read_values(path, names):
    """Values printed as 'name = number' in an ngspice log, for exactly the names asked."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = _LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if not re.fullmatch(_NUMBER, text):
            raise MeasureError(f"{path}: {name} is not a number: {line.strip()}")
        value = float(text)
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        if name in found and found[name] != value:
            raise MeasureError(f"{path}: {name} printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: not printed: {', '.join(missing)}")
    return found


def read_columns(path):
    """A wrdata file written with wr_vecnames and wr_singlescale: header names and float columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {}
    for index, name in enumerate(header):
        if name in columns and not np.array_equal(columns[name], data[:, index]):
            raise MeasureError(f"{path}: two different columns named {name}")
        columns[name] = data[:, index]
    return columns


# CHARGE AND GAIN

def charge_fc(electrons):
    return electrons * ELECTRON * 1e15


def gain_mv_per_fc(v_hit, v_nohit, electrons):
    if electrons <= 0:
        raise MeasureError("charge must be positive")
    return (v_hit - v_nohit) * 1e3 / charge_fc(electrons)


def _pairs(first, second):
    if len(first) == 0 or len(first) != len(second):
        raise MeasureError("need two lists of one value per column")
    return zip(first, second)


def min_signal_mv(hit, pedestal):
    """Smallest of the first column's signal and the steps between columns, for charges rising by column."""
    signals = [(a - b) * 1e3 for a, b in _pairs(hit, pedestal)]
    steps = [later - earlier for earlier, later in zip(signals, signals[1:])]
    return min([signals[0]] + steps)


def settle_error_mv(early, settled):
    """Largest pad error over the columns, early sample against the settled level."""
    return max(abs(a - b) * 1e3 for a, b in _pairs(early, settled))


def pedestal_shift_mv(before, after):
    """Largest pedestal change over the columns."""
    return max(abs(a - b) * 1e3 for a, b in _pairs(before, after))


def inl_pct(electrons, volts):
    """Largest deviation from the least-squares line, in % of the fitted full-scale swing."""
    x = np.asarray(electrons, dtype=float)
    y = np.asarray(volts, dtype=float)
    if x.size < 3 or x.size != y.size:
        raise MeasureError("need at least three points of charge and level")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("charges must rise")
    slope, offset = np.polyfit(x, y, 1)
    span = slope * (x[-1] - x[0])
    if span <= 0:
        raise MeasureError("output does not rise with charge")
    return float(np.max(np.abs(y - (slope * x + offset))) / span * 100)


def settling_time(time, level, start, end, tolerance):
    """Time from start until the level stays within tolerance of its value at end."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    if time.size < 2 or time.size != level.size or np.any(np.diff(time) <= 0):
        raise MeasureError("need a rising time axis and one level per point")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("window lies outside the waveform")
    final = float(np.interp(end, time, level))
    inside = (time >= start) & (time <= end)
    outside = inside & (np.abs(level - final) > tolerance)
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last + 1 >= time.size or time[last + 1] > end:
        raise MeasureError("level never settles")
    before = abs(level[last] - final) - tolerance
    after = abs(level[last + 1] - final) - tolerance
    crossing = time[last] + (time[last + 1] - time[last]) * before / (before - after)
    return float(crossing - start)


def settling_times(time, waveforms, start, end, quiet, absolute=None, relative=None):
    """Settling time of each named waveform from start, within an absolute tolerance or a share of its final value.

    A waveform that still moves by more than half its tolerance over the last quiet seconds before end fails,
    because its value at end is then no final level to settle to.
    """
    absolute = absolute or {}
    relative = relative or {}
    if not waveforms:
        raise MeasureError("no waveforms")
    time = np.asarray(time, dtype=float)
    if not time[0] <= end - quiet < end:
        raise MeasureError("quiet window lies outside the waveform")
    times = {}
    for name, level in waveforms.items():
        if (name in absolute) == (name in relative):
            raise MeasureError(f"{name} needs exactly one tolerance")
        level = np.asarray(level, dtype=float)
        if level.size != time.size:
            raise MeasureError(f"{name} has {level.size} points, time has {time.size}")
        final = float(np.interp(end, time, level))
        tolerance = absolute[name] if name in absolute else relative[name] * abs(final)
        if tolerance <= 0:
            raise MeasureError(f"{name} has no positive tolerance")
        tail = (time >= end - quiet) & (time <= end)
        if np.max(np.abs(level[tail] - final)) > tolerance / 2:
            raise MeasureError(f"{name} still moves at the end of the run")
        times[name] = settling_time(time, level, start, end, tolerance)
    return times


def injected_column(deltas):
    """The column whose level moved most in a test-mode frame."""
    if len(deltas) == 0:
        raise MeasureError("no columns")
    magnitudes = [abs(delta) for delta in deltas]
    best = max(magnitudes)
    if sorted(magnitudes)[-2:-1] == [best]:
        raise MeasureError("two columns moved equally")
    return magnitudes.index(best)


def gain_mismatch_pct(gain_injection, gain_sensor):
    if gain_sensor <= 0:
        raise MeasureError("sensor gain must be positive")
    return abs(gain_injection / gain_sensor - 1) * 100


# NETLISTS

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_SPICE_NUMBER = re.compile(r"(" + _NUMBER + r")(meg|[tgkmunpfa])?[a-z]*")


def spice_number(text):
    """A SPICE value with its scale suffix (1.5f, 2e-15, 0.5fF)."""
    match = _SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text}")
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


def spice_lines(path):
    """Lines of a SPICE netlist, lower case, with continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text(errors="replace").lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation before the first line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def mim_parameters(path):
    """Area density (F/um2) and edge growth (um) of cap_mim_m3_1 from a kit parameter file."""
    found = {}
    for line in spice_lines(path):
        match = re.match(r"\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{\s*(" + _NUMBER + r")", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in ("sw_cap_mim_ca", "sw_cap_mim_dw") if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


def injection_capacitance(path, area_density, edge_um):
    """Cinj of a netlist: the MIM from IN to the injection plate and any wiring capacitance between the two nets."""
    mims = []
    wiring = {}
    block = None
    for line in spice_lines(path):
        tokens = line.split()
        if tokens[0] == ".subckt":
            block = tokens[1]
        elif tokens[0] == ".ends":
            block = None
        elif tokens[0].startswith("x") and "sky130_fd_pr__cap_mim_m3_1" in tokens:
            model = tokens.index("sky130_fd_pr__cap_mim_m3_1")
            nodes = tokens[1:model]
            if len(nodes) == 2 and nodes[0] == "in" and nodes[1].endswith("plate"):
                parameters = dict(token.split("=", 1) for token in tokens[model + 1:] if "=" in token)
                mims.append((block, nodes[1], parameters))
        elif tokens[0].startswith("c") and len(tokens) >= 4:
            wiring.setdefault(block, []).append((tokens[1], tokens[2], tokens[3]))
    if len(mims) != 1:
        raise MeasureError(f"{path}: {len(mims)} MIMs from IN to an injection plate, not one")
    block, plate, parameters = mims[0]
    if "w" not in parameters or "l" not in parameters:
        raise MeasureError(f"{path}: the injection MIM has no w or l")
    width = spice_number(parameters["w"])
    length = spice_number(parameters["l"])
    copies = 1.0
    for name in ("mf", "m", "mult"):
        if name in parameters:
            copies *= spice_number(parameters[name])
    plate_c = area_density * (width + edge_um) * (length + edge_um) * copies
    wire_c = sum(spice_number(value) for a, b, value in wiring.get(block, []) if {a, b} == {"in", plate})
    return plate_c + wire_c


# NOISE

def gate_weight(frequency, t_acq):
    """High-pass part of the gated-integrator transfer, formula (1) of the first reference."""
    x = (2 * np.asarray(frequency) * t_acq) ** 2
    return x / (1 + x)


def k_acq_squared(frequency, t_acq, tau_i):
    """Whole |K_acq|^2 of formula (1): integration pole and gate."""
    frequency = np.asarray(frequency)
    return gate_weight(frequency, t_acq) / (1 + (2 * np.pi * frequency * tau_i) ** 2)


def integrate(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    if np.any(density < 0):
        raise MeasureError("negative spectral density")
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency)))


def feedback_capacitance(frequency, transimpedance):
    """Charge-to-voltage capacitance of an integrator from |Z| at one frequency in its band."""
    if frequency <= 0 or transimpedance <= 0:
        raise MeasureError("frequency and |Z| must be positive")
    return 1 / (2 * np.pi * frequency * transimpedance)


def enc_gated(frequency, output_density, cf, t_acq):
    """ENC of an output noise spectrum (V^2/Hz) seen through the gate."""
    variance = integrate(frequency, np.asarray(output_density) * gate_weight(frequency, t_acq))
    return math.sqrt(variance) * cf / ELECTRON


def enc_frozen(frequency, output_density, cf):
    """ENC of the whole output noise of the reset phase, frozen when the reset stops."""
    return math.sqrt(integrate(frequency, output_density)) * cf / ELECTRON


def enc_leakage(current, t_acq):
    """Shot noise of a leakage current integrated over the acquisition."""
    if current < 0 or t_acq <= 0:
        raise MeasureError("leakage and acquisition time must be positive")
    return math.sqrt(current * t_acq / ELECTRON)


def enc_hold(c_hold, temp_c, cf):
    """kT/C of the hold referred to the input through the feedback capacitance."""
    if c_hold <= 0:
        raise MeasureError("hold capacitance must be positive")
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / c_hold) * cf / ELECTRON


def quadrature(*terms):
    return math.sqrt(sum(term * term for term in terms))


def device_contributions(vectors, chosen_by):
    """Squared density of each noise generator that chosen_by accepts (components not counted twice).

    chosen_by is a test on the generator's name, or a string that the name must hold.
    """
    if isinstance(chosen_by, str):
        pattern = chosen_by
        chosen_by = lambda name: pattern in name  # noqa: E731
    names = [name for name in vectors if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    bases = [name for name in names if not any(name.startswith((other + ".", other + "_")) for other in names if other != name)]
    chosen = [name for name in bases if chosen_by(name)]
    if not chosen:
        raise MeasureError("no noise generator matches")
    return chosen, sum(np.asarray(vectors[name]) ** 2 for name in chosen)


# PIXEL BLOCKS

LEAF_BLOCKS = {"preamp": "preamp", "soft_reset": "reset"}


def pixel_device_owners(path, cell):
    """The pixel block (preamp or reset) behind each element of a pixel subcircuit, schematic or extracted.

    A schematic pixel instantiates its leaves; an extracted one is flat, and its devices are placed by the inner
    nets that they touch, which the extraction names after the schematic (xpreamp_np, xreset_z).
    """
    owners = {}
    inside = False
    for line in spice_lines(path):
        tokens = line.split()
        if tokens[0] == ".subckt":
            inside = tokens[1] == cell
            continue
        if tokens[0] == ".ends":
            inside = False
            continue
        if not inside or tokens[0].startswith(("c", ".")):
            continue
        fields = [token for token in tokens[1:] if "=" not in token]
        nodes, model = fields[:-1], fields[-1] if fields else ""
        blocks = {LEAF_BLOCKS[model]} if model in LEAF_BLOCKS else set()
        for node in nodes:
            for prefix, block in (("xpreamp_", "preamp"), ("xreset_", "reset")):
                if node.startswith(prefix):
                    blocks.add(block)
        if len(blocks) > 1:
            raise MeasureError(f"{path}: {tokens[0]} touches the inner nets of both the preamp and the reset")
        owners[tokens[0]] = blocks.pop() if blocks else None
    if not owners:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    return owners


def generator_block(name, pixel, owners):
    """The pixel block of a noise generator inside the pixel instance named pixel, or None."""
    parts = name.split(".")
    if pixel not in parts[:-1]:
        return None
    return owners.get(parts[parts.index(pixel) + 1])
