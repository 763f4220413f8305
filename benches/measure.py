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
    """Smallest held signal over the columns."""
    return min((a - b) * 1e3 for a, b in _pairs(hit, pedestal))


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


def device_contributions(vectors, pattern):
    """Squared density of each noise generator whose name holds pattern (components not counted twice)."""
    names = [name for name in vectors if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    bases = [name for name in names if not any(name.startswith((other + ".", other + "_")) for other in names if other != name)]
    chosen = [name for name in bases if pattern in name]
    if not chosen:
        raise MeasureError(f"no noise generator matches {pattern}")
    return chosen, sum(np.asarray(vectors[name]) ** 2 for name in chosen)
