import math

import numpy as np
from scipy import integrate, interpolate

ELECTRON = 1.602176634e-19  # C
BOLTZMANN = 1.380649e-23  # J/K


class ModelError(Exception):
    pass


def _positive(**values):
    for name, value in values.items():
        if value is None or not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} must be a positive number, not {value!r}")


def _not_negative(**values):
    for name, value in values.items():
        if value is None or not math.isfinite(value) or value < 0:
            raise ModelError(f"{name} must be a number of at least zero, not {value!r}")


# CHARGE GAIN

def open_loop_gain(gm, g_out):
    """A0 of the cascode: its transconductance over the conductance at OUT."""
    _positive(gm=gm, g_out=g_out)
    return gm / g_out


def effective_feedback(cf, c_input, a0):
    """Charge-to-voltage capacitance at OUT, Cf + (C_in + Cf) / A0, with C_in from IN to AC ground."""
    _positive(cf=cf, c_input=c_input, a0=a0)
    return cf + (c_input + cf) / a0


def hold_share(c_hold, c_read):
    """Part of the held step left on the bus after the hold is connected to the precharged bus."""
    _positive(c_hold=c_hold, c_read=c_read)
    return c_hold / (c_hold + c_read)


def charge_gain(cf, c_input, a0, c_hold, c_read, a_follower):
    """Charge gain at the pad in V/C."""
    _positive(a_follower=a_follower)
    return hold_share(c_hold, c_read) * a_follower / effective_feedback(cf, c_input, a0)


def mv_per_fc(volts_per_coulomb):
    return volts_per_coulomb * 1e-12


# PEDESTAL

def leakage_drift(i_leak, t_drift, cf_eff):
    """OUT's rise from leakage between the end of reset and the end of sampling."""
    _positive(t_drift=t_drift, cf_eff=cf_eff)
    _not_negative(i_leak=i_leak)
    return i_leak * t_drift / cf_eff


def bus_level(v_hold, v_precharge, share):
    if not 0 < share <= 1:
        raise ModelError(f"hold share {share} is outside (0, 1]")
    return share * v_hold + (1 - share) * v_precharge


def _table(levels, values, what, least=2):
    """A tabulated curve as two arrays, checked: rising levels, one finite value each."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.size < least or levels.shape != values.shape or not np.all(np.diff(levels) > 0):
        raise ModelError(f"{what} needs {least} or more rising levels, one value each")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{what} holds a value that is not a number")
    return levels, values


def _follower(bus_levels, pad_levels):
    return interpolate.CubicSpline(*_table(bus_levels, pad_levels, "the follower transfer", least=4))


def _inside(v_bus, bus_levels):
    if not bus_levels[0] <= v_bus <= bus_levels[-1]:
        raise ModelError(f"bus level {v_bus:.3f} V is outside the follower transfer")


def follower_output(v_bus, bus_levels, pad_levels):
    """Pad level from the follower's DC transfer, a cubic spline through its tabulated points."""
    transfer = _follower(bus_levels, pad_levels)
    _inside(v_bus, bus_levels)
    return float(transfer(v_bus))


def follower_gain(v_bus, bus_levels, pad_levels):
    """Slope of the follower's DC transfer at one bus level."""
    transfer = _follower(bus_levels, pad_levels)
    _inside(v_bus, bus_levels)
    return float(transfer.derivative()(v_bus))


def held_pedestal(v_out_reset, reset_step, sample_step, i_leak, t_drift, cf_eff):
    """Hold level of a frame without a hit: OUT at the end of reset, the reset turn-off step, the leakage drift
    and the sample turn-off step."""
    levels = (v_out_reset, reset_step, sample_step)
    if not all(math.isfinite(level) for level in levels):
        raise ModelError(f"a hold level or step is not a number: {levels}")
    return v_out_reset + reset_step + leakage_drift(i_leak, t_drift, cf_eff) + sample_step


def pedestal(v_hold, v_precharge, share, bus_levels, pad_levels):
    """Pad level of a frame without a hit."""
    return follower_output(bus_level(v_hold, v_precharge, share), bus_levels, pad_levels)


# ACQUISITION NOISE

def integration_time_constant(c_input, c_out, cf, gm, g_out):
    """tau_i of the cascode loaded by C_in, C_out and Cf, from nodal analysis of IN and OUT.

    The reference prints this as its formula (2) with the opposite sign on the Cf and g_ds3 terms.
    """
    _positive(c_input=c_input, c_out=c_out, cf=cf, gm=gm, g_out=g_out)
    return (c_input * c_out + cf * (c_input + c_out)) / (cf * gm + g_out * (c_input + cf))


def k_acq_squared(frequency, t_acq, tau_i):
    """|K_acq(f)|^2 of the gated integrator, formula (1) of the first reference."""
    _positive(t_acq=t_acq, tau_i=tau_i)
    frequency = np.asarray(frequency, dtype=float)
    gate = (2 * frequency * t_acq) ** 2
    return gate / (1 + gate) / (1 + (2 * math.pi * frequency * tau_i) ** 2)


def white_integral(t_acq, tau_i):
    """Integral of |K_acq|^2 over frequency, in Hz."""
    _positive(t_acq=t_acq, tau_i=tau_i)
    a, b = 2 * math.pi * tau_i, 2 * t_acq
    return math.pi * b / (2 * a * (a + b))


def enc_series(frequency, density, c_total, t_acq, tau_i):
    """ENC of the input-referred series noise S_v(f) (V^2/Hz) through the gated integrator, noise gain C_total / Cf.

    Between the tabulated points S_v * |K_acq|^2 is integrated in log frequency. Above the last point S_v is taken
    as white and |K_acq|^2 as 1 / (2 pi f tau_i)^2; below the first point the gate leaves nothing worth counting.
    """
    _positive(c_total=c_total)
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape or not np.all(np.diff(frequency) > 0):
        raise ModelError("the spectrum needs rising frequencies, one density each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ModelError("the spectrum holds a value that is not a number")
    if frequency[0] <= 0 or np.any(density <= 0):
        raise ModelError("frequencies and noise densities must be positive")
    weighted = density * k_acq_squared(frequency, t_acq, tau_i) * frequency
    log_f = np.log(frequency)
    inside = float(integrate.trapezoid(weighted, log_f))
    above = density[-1] / ((2 * math.pi * tau_i) ** 2 * frequency[-1])
    return c_total * math.sqrt(inside + above) / ELECTRON


# RESET NOISE

def reset_transconductance(gm_a, gm_b, mirror_ratio):
    """Current into IN per volt at MA's gate: the pair with its mirrored half."""
    _positive(gm_a=gm_a, gm_b=gm_b, mirror_ratio=mirror_ratio)
    return (1 + mirror_ratio) * gm_a * gm_b / (gm_a + gm_b)


def reset_current_noise(i_a, i_b, i_mirror_in, i_mirror_out, gm_a, gm_b, mirror_ratio):
    """Current noise into IN (A^2/Hz) of the pair and the mirror, each at 2qI in weak inversion.

    A pair device's noise splits between the two halves as the other device's gm to the sum, and the half in MA
    reaches IN through the mirror.
    """
    _positive(i_a=i_a, i_b=i_b, i_mirror_in=i_mirror_in, i_mirror_out=i_mirror_out, gm_a=gm_a, gm_b=gm_b,
              mirror_ratio=mirror_ratio)
    weight_a = (1 + mirror_ratio) * gm_b / (gm_a + gm_b)
    weight_b = (1 + mirror_ratio) * gm_a / (gm_a + gm_b)
    return 2 * ELECTRON * (i_a * weight_a ** 2 + i_b * weight_b ** 2 + i_mirror_in * mirror_ratio ** 2
                           + i_mirror_out)


def enc_reset(current_noise, gm_reset, cf_eff):
    """Noise frozen on Cf when the reset turns off: S_i / Gm_r^2 over the loop's band Gm_r / (4 Cf)."""
    _positive(current_noise=current_noise, gm_reset=gm_reset, cf_eff=cf_eff)
    return math.sqrt(current_noise * cf_eff / (4 * gm_reset)) / ELECTRON


# OTHER TERMS

def enc_leakage(i_leak, t_acq):
    """Shot noise of the leakage integrated over the acquisition."""
    _positive(t_acq=t_acq)
    _not_negative(i_leak=i_leak)
    return math.sqrt(i_leak * t_acq / ELECTRON)


def enc_hold(c_hold, temp_c, cf_eff):
    """kT/C of the hold, referred to the input through Cf."""
    _positive(c_hold=c_hold, cf_eff=cf_eff, kelvin=temp_c + 273.15)
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / c_hold) * cf_eff / ELECTRON


def quadrature(*terms):
    return math.sqrt(sum(term * term for term in terms))


# RANGE

def ceiling(out_levels, a_open, a0, c_total, cf, loss=0.01):
    """Lowest OUT level above the pedestal where the incremental charge gain has fallen by `loss`."""
    _positive(a0=a0, c_total=c_total, cf=cf, loss=loss)
    out_levels, a_open = _table(out_levels, a_open, "the open-loop gain along OUT")
    limit = 1 / (1 / a0 + loss * cf / c_total)
    below = np.nonzero(a_open < limit)[0]
    if below.size == 0:
        raise ModelError("the open-loop gain never falls that far over the sweep")
    index = below[0]
    if index == 0:
        raise ModelError("the open-loop gain is already too low at the start of the sweep")
    # between the last point above the limit and the first below it
    return float(np.interp(limit, [a_open[index], a_open[index - 1]], [out_levels[index], out_levels[index - 1]]))


def out_transfer(electrons, out_levels, a_open, cf, c_total):
    """OUT's rise above the pedestal for each charge, from dQ = (Cf + C_total / A(V)) dV along OUT.

    out_levels start at the pedestal. A charge beyond the last level clips there.
    """
    _positive(cf=cf, c_total=c_total)
    out_levels, a_open = _table(out_levels, a_open, "the open-loop gain along OUT")
    if np.any(a_open <= 0):
        raise ModelError("the open-loop gain must be positive along OUT")
    charge = integrate.cumulative_trapezoid(cf + c_total / a_open, out_levels, initial=0)
    electrons = np.asarray(electrons, dtype=float)
    if not np.all(electrons >= 0):
        raise ModelError("charges must be numbers of at least zero")
    return np.interp(electrons * ELECTRON, charge, out_levels - out_levels[0])


def largest_leakage(v_ceiling, v_pedestal, full_scale_electrons, cf_eff, t_drift):
    """Leakage at which the drift and a full-scale hit together reach the ceiling."""
    _positive(cf_eff=cf_eff, t_drift=t_drift)
    _not_negative(full_scale_electrons=full_scale_electrons)
    if not (math.isfinite(v_ceiling) and math.isfinite(v_pedestal)):
        raise ModelError("the ceiling and the pedestal must be numbers")
    room = v_ceiling - v_pedestal - full_scale_electrons * ELECTRON / cf_eff
    if room <= 0:
        return 0.0
    return room * cf_eff / t_drift


def reset_settling(cf_eff, gm_reset, slew_current, v_tolerance):
    """Time from the end of slewing until OUT is within v_tolerance, one pole at Gm_r / Cf."""
    _positive(cf_eff=cf_eff, gm_reset=gm_reset, slew_current=slew_current, v_tolerance=v_tolerance)
    return cf_eff / gm_reset * max(0.0, math.log(slew_current / (gm_reset * v_tolerance)))


def largest_cleared_hit(slew_current, i_leak, t_reset, t_settle):
    """Electrons that the soft reset returns within one reset phase."""
    _positive(slew_current=slew_current, t_reset=t_reset)
    _not_negative(i_leak=i_leak, t_settle=t_settle)
    net = slew_current - i_leak
    return max(0.0, net * (t_reset - t_settle) / ELECTRON)
