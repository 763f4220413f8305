import numpy as np

import measure
from measure import MeasureError

# INJECTION

def double_injection(v_driver, v_load, i_load, injected=1.0):
    """Return ratio at a break from Middlebrook's two injections.

    v_driver and v_load are the voltages on either side of a series voltage injection (load = driver + injection).
    i_load is the current that passes from the driver side into the load side when a current of `injected` is
    driven into the driver side with the voltage injection at zero.
    """
    v_driver, v_load, i_load = (np.asarray(value, dtype=complex) for value in (v_driver, v_load, i_load))
    if not v_driver.shape == v_load.shape == i_load.shape:
        raise MeasureError("the injection runs differ in length")
    if not (np.all(np.isfinite(v_driver)) and np.all(np.isfinite(v_load)) and np.all(np.isfinite(i_load))):
        raise MeasureError("an injection run holds a value that is not finite")
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise MeasureError("an injection run reads zero on the load side")
    voltage_gain = -v_driver / v_load
    current_gain = (injected - i_load) / i_load
    denominator = voltage_gain + current_gain + 2
    if np.any(denominator == 0):
        raise MeasureError("the two injections cannot be combined")
    return (voltage_gain * current_gain - 1) / denominator


def read_loop(voltage_path, current_path):
    """Frequency and loop gain from the wrdata files of the voltage run and the current run."""
    voltage = measure.read_columns(voltage_path)
    current = measure.read_columns(current_path)
    for path, columns, names in (
        (voltage_path, voltage, ["frequency", "v_driver_re", "v_driver_im", "v_load_re", "v_load_im"]),
        (current_path, current, ["frequency", "i_load_re", "i_load_im"]),
    ):
        missing = [name for name in names if name not in columns]
        if missing:
            raise MeasureError(f"{path}: no column {', '.join(missing)}")
    frequency = voltage["frequency"]
    if len(frequency) != len(current["frequency"]) or not np.allclose(frequency, current["frequency"], rtol=1e-9):
        raise MeasureError(f"{voltage_path} and {current_path} have different frequencies")
    loop = double_injection(
        voltage["v_driver_re"] + 1j * voltage["v_driver_im"],
        voltage["v_load_re"] + 1j * voltage["v_load_im"],
        current["i_load_re"] + 1j * current["i_load_im"],
    )
    return frequency, loop


# MARGINS

def _checked(frequency, loop):
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or len(frequency) < 2:
        raise MeasureError("frequency and loop gain must be two vectors of the same length, at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasureError("the loop gain holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies are not positive and rising")
    if np.any(loop == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    return frequency, loop


def _crossings(values, level):
    """Fractional indices where values pass through level between neighbouring points."""
    offset = np.asarray(values, dtype=float) - level
    found = []
    for index in range(len(offset) - 1):
        first, second = offset[index], offset[index + 1]
        if first == 0:
            found.append(float(index))
        elif first * second < 0:
            found.append(index + first / (first - second))
    if offset[-1] == 0:
        found.append(float(len(offset) - 1))
    return found


def _at(position, values):
    index = min(int(position), len(values) - 2)
    fraction = position - index
    return values[index] + fraction * (values[index + 1] - values[index])


def _unity_positions(frequency, loop):
    positions = _crossings(20 * np.log10(np.abs(loop)), 0.0)
    if not positions:
        raise MeasureError(
            f"the loop gain does not cross unity between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz"
        )
    return positions


def phase_margin(frequency, loop):
    """Lowest phase margin in degrees over the unity-gain crossings, and its frequency.

    The margin is the phase of -T, so a loop that reaches -180 degrees has none. Magnitude in dB and phase are
    interpolated linearly in log frequency.
    """
    frequency, loop = _checked(frequency, loop)
    log_frequency = np.log10(frequency)
    margins = []
    for position in _unity_positions(frequency, loop):
        index = min(int(position), len(loop) - 2)
        pair = np.degrees(np.unwrap(np.angle(-loop[index:index + 2])))
        margin = _at(position - index, pair)
        margin = (margin + 180.0) % 360.0 - 180.0
        margins.append((margin, 10 ** _at(position, log_frequency)))
    return min(margins)


def gain_margin(frequency, loop):
    """Gain margin in dB at the first -180 degree crossing above the last unity-gain crossing, and its frequency.

    A phase dip to -180 degrees inside the loop's band, where the gain is still high, is not a gain margin.
    None if the phase does not reach -180 degrees above unity gain within the sweep.
    """
    frequency, loop = _checked(frequency, loop)
    gain_db = 20 * np.log10(np.abs(loop))
    unity = _unity_positions(frequency, loop)[-1]
    for position in _crossings(loop.imag, 0.0):
        if position >= unity and _at(position, loop.real) < 0:
            return -_at(position, gain_db), 10 ** _at(position, np.log10(frequency))
    return None


def lowest(margins):
    """Name and value of the lowest of a mapping of margins."""
    if not margins:
        raise MeasureError("no margin to choose from")
    name = min(margins, key=margins.get)
    return name, margins[name]
