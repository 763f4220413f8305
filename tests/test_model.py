import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import blocks  # noqa: E402
import equations as eq  # noqa: E402

from equations import ModelError  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
SCHEMATIC = CASES / "pixel_schematic.spice"
EXTRACTED = CASES / "pixel_extracted.spice"
TAIL_STACK = CASES / "pixel_tail_stack.spice"
Q = 1.602176634e-19
K = 1.380649e-23
NAN = float("nan")


def near(expected, rel=1e-6):
    # pytest.approx would also accept anything within 1e-12 absolute, which covers every femtofarad here
    return pytest.approx(expected, rel=rel, abs=0)


def gated_band(t_acq, tau_i, density=lambda f: 1.0):
    """Integral of S(f) |K_acq(f)|^2 over all frequencies, with formula (1) typed out afresh."""
    def weighted(u):
        # u is frequency in units of the integration pole, which keeps quad well scaled
        f = u / (2 * math.pi * tau_i)
        gate = (2 * f * t_acq) ** 2
        return density(f) * gate / (1 + gate) / (1 + u * u)
    return integrate.quad(weighted, 0, np.inf, limit=400)[0] / (2 * math.pi * tau_i)


# CHARGE GAIN

def test_open_loop_gain():
    assert eq.open_loop_gain(40e-6, 20e-9) == near(2000)


def test_effective_feedback_adds_input_and_feedback_over_gain():
    # 2 fF + (6 fF + 2 fF) / 4; with Cf and C_in swapped it would be 8 fF
    assert eq.effective_feedback(2e-15, 6e-15, 4) == near(4e-15)


def test_hold_share_is_hold_over_total():
    assert eq.hold_share(3e-12, 1e-12) == near(0.75)


def test_charge_gain_in_mv_per_fc():
    # Cf_eff 2 fF, share 0.75, follower 0.8: 1 fC gives 0.5 V * 0.6
    gain = eq.charge_gain(1e-15, 3e-15, 4, 3e-12, 1e-12, 0.8)
    assert gain == near(3e14)
    assert eq.mv_per_fc(gain) == near(300)


@pytest.mark.parametrize("arguments", [
    (0, 3e-15, 4, 3e-12, 1e-12, 0.8),
    (1e-15, -3e-15, 4, 3e-12, 1e-12, 0.8),
    (1e-15, 3e-15, NAN, 3e-12, 1e-12, 0.8),
    (1e-15, 3e-15, 4, 0, 1e-12, 0.8),
    (1e-15, 3e-15, 4, 3e-12, NAN, 0.8),
    (1e-15, 3e-15, 4, 3e-12, 1e-12, 0),
], ids=["cf_zero", "c_input_negative", "a0_nan", "c_hold_zero", "c_read_nan", "follower_zero"])
def test_charge_gain_rejects_bad_inputs(arguments):
    with pytest.raises(ModelError):
        eq.charge_gain(*arguments)


# PEDESTAL

# pad = 0.9 x - 0.25 x^2 + 0.125 x^3 with x = bus - 0.4 V, which the spline reproduces
BUS = [0.4, 0.6, 0.8, 1.0, 1.2]
PAD = [0.0, 0.171, 0.328, 0.477, 0.624]


def test_leakage_drift():
    assert eq.leakage_drift(10e-12, 1e-6, 5e-15) == near(2e-3)
    assert eq.leakage_drift(0, 1e-6, 5e-15) == 0
    with pytest.raises(ModelError):
        eq.leakage_drift(-1e-12, 1e-6, 5e-15)


def test_bus_level_weights_hold_by_share():
    assert eq.bus_level(1.0, 0.6, 0.75) == near(0.9)
    assert eq.bus_level(1.0, 0.6, 1.0) == near(1.0)


@pytest.mark.parametrize("share", [0, -0.2, 1.2, NAN])
def test_bus_level_rejects_share_outside_unity(share):
    with pytest.raises(ModelError):
        eq.bus_level(1.0, 0.6, share)


def test_follower_reads_between_points():
    # a straight line through the points would give 0.0855 V and 0.5505 V
    assert eq.follower_output(0.5, BUS, PAD) == near(0.087625)
    assert eq.follower_output(1.1, BUS, PAD) == near(0.550375)
    assert eq.follower_gain(0.5, BUS, PAD) == near(0.85375)
    assert eq.follower_gain(1.1, BUS, PAD) == near(0.73375)


def test_follower_from_four_points():
    bus, pad = [0.4, 0.6, 1.0, 1.2], [0.0, 0.171, 0.477, 0.624]
    assert eq.follower_output(0.8, bus, pad) == near(0.328)
    assert eq.follower_gain(0.8, bus, pad) == near(0.76)


def test_follower_range_is_inclusive_at_both_ends():
    assert eq.follower_output(0.4, BUS, PAD) == 0.0
    assert eq.follower_output(1.2, BUS, PAD) == near(0.624)
    assert eq.follower_gain(0.4, BUS, PAD) == near(0.9)
    assert eq.follower_gain(1.2, BUS, PAD) == near(0.74)
    for v_bus in (0.39, 1.21):
        with pytest.raises(ModelError, match="outside"):
            eq.follower_output(v_bus, BUS, PAD)
        with pytest.raises(ModelError, match="outside"):
            eq.follower_gain(v_bus, BUS, PAD)


@pytest.mark.parametrize("bus_levels, pad_levels", [
    ([], []),
    ([0.4], [0.0]),
    (BUS[:3], PAD[:3]),
    ([0.4, 0.6, 0.6, 1.0, 1.2], PAD),
    (BUS[::-1], PAD),
    (BUS, PAD[:4]),
    ([0.4, 0.6, NAN, 1.0, 1.2], PAD),
    (BUS, [0.0, 0.171, NAN, 0.477, 0.624]),
], ids=["empty", "one_point", "three_points", "repeated", "falling", "short_pad", "nan_bus", "nan_pad"])
def test_follower_rejects_bad_tables(bus_levels, pad_levels):
    with pytest.raises(ModelError):
        eq.follower_output(0.5, bus_levels, pad_levels)
    with pytest.raises(ModelError):
        eq.follower_gain(0.5, bus_levels, pad_levels)


def test_held_pedestal_adds_both_steps_and_the_drift():
    # 0.9 V + 12 mV - 4 mV + 10 pA * 1 us / 5 fF
    assert eq.held_pedestal(0.9, 12e-3, -4e-3, 10e-12, 1e-6, 5e-15) == near(0.91)


@pytest.mark.parametrize("arguments", [
    (NAN, 12e-3, -4e-3, 10e-12, 1e-6, 5e-15),
    (0.9, NAN, -4e-3, 10e-12, 1e-6, 5e-15),
    (0.9, 12e-3, NAN, 10e-12, 1e-6, 5e-15),
], ids=["v_out_reset", "reset_step", "sample_step"])
def test_held_pedestal_rejects_nan_levels(arguments):
    with pytest.raises(ModelError):
        eq.held_pedestal(*arguments)


def test_pedestal():
    # bus 0.75 * 0.902 V + 0.25 * 0.6 V = 0.8265 V, so x = 0.4265 V on the follower's cubic
    assert eq.pedestal(0.902, 0.6, 0.75, BUS, PAD) == near(0.348072101203125)


@pytest.mark.parametrize("v_hold, v_precharge", [(NAN, 0.6), (0.902, NAN), (1.6, 0.6)],
                         ids=["nan_hold", "nan_precharge", "bus_above_table"])
def test_pedestal_rejects_bad_levels(v_hold, v_precharge):
    with pytest.raises(ModelError):
        eq.pedestal(v_hold, v_precharge, 0.75, BUS, PAD)


# ACQUISITION NOISE

def test_integration_time_constant_by_hand():
    # (2*3 + 1*(2+3)) / (1*5 + 1*(2+1)); with C_in and C_out swapped the divisor is 9
    assert eq.integration_time_constant(2e-15, 3e-15, 1e-15, 5e-6, 1e-6) == near(11e-30 / 8e-21)


def test_integration_time_constant_is_the_pole_of_the_nodal_equations():
    c_input, c_out, cf, gm, g_out = 32e-15, 500e-15, 6e-15, 38e-6, 25e-9

    def reduced(s):
        # admittance determinant of IN and OUT over s, linear in s and zero at s = -1 / tau_i
        matrix = [[s * (c_input + cf), -s * cf], [gm - s * cf, g_out + s * (c_out + cf)]]
        return np.linalg.det(matrix) / s

    slope = reduced(2e7) - reduced(1e7)
    at_zero = reduced(1e7) - slope
    tau_i = slope / 1e7 / at_zero
    assert eq.integration_time_constant(c_input, c_out, cf, gm, g_out) == near(tau_i, rel=1e-9)


def test_k_acq_squared_at_known_points():
    # gate 1/2 and pole 1/2, then gate 4/5 and pole 1/5
    tau_i = 1 / (2 * math.pi * 5e5)
    values = eq.k_acq_squared([5e5, 1e6], 1e-6, tau_i)
    assert values == near([0.25, 0.8 * 0.2])


@pytest.mark.parametrize("t_acq, tau_i", [(1e-6, 87e-9), (0.25e-6, 200e-9)])
def test_white_integral_against_quad(t_acq, tau_i):
    assert eq.white_integral(t_acq, tau_i) == near(gated_band(t_acq, tau_i), rel=1e-9)


@pytest.mark.parametrize("poles", [10, 100])
def test_enc_series_of_a_flat_spectrum(poles):
    # at 10 poles the tail above the table holds a few percent of the variance
    t_acq, tau_i, c_total, density = 1e-6, 87e-9, 37e-15, (35e-9) ** 2
    top = poles / (2 * math.pi * tau_i)
    frequency = np.geomspace(1e2, top, 20 * round(math.log10(top / 1e2)) + 1)
    expected = c_total * math.sqrt(density * gated_band(t_acq, tau_i)) / Q
    enc = eq.enc_series(frequency, np.full(frequency.size, density), c_total, t_acq, tau_i)
    assert enc == near(expected, rel=1e-3)


def test_enc_series_with_flicker_noise():
    t_acq, tau_i, c_total, white, corner = 1e-6, 87e-9, 37e-15, (35e-9) ** 2, 7e5
    frequency = np.geomspace(1e3, 1e8, 101)
    expected = c_total * math.sqrt(white * gated_band(t_acq, tau_i, lambda f: 1 + corner / f)) / Q
    enc = eq.enc_series(frequency, white * (1 + corner / frequency), c_total, t_acq, tau_i)
    assert enc == near(expected, rel=1e-3)


FREQUENCY = [1e3, 1e4, 1e5]
DENSITY = [1e-15, 1e-15, 1e-15]


@pytest.mark.parametrize("frequency, density", [
    ([], []),
    ([1e3], [1e-15]),
    ([1e3, 1e5, 1e4], DENSITY),
    ([1e3, 1e3, 1e5], DENSITY),
    (FREQUENCY, DENSITY[:2]),
    ([0, 1e4, 1e5], DENSITY),
    (FREQUENCY, [1e-15, -1e-15, 1e-15]),
    (FREQUENCY, [1e-15, NAN, 1e-15]),
    ([1e3, NAN, 1e5], DENSITY),
], ids=["empty", "one_point", "falling", "repeated", "short_density", "zero_frequency", "negative_density",
        "nan_density", "nan_frequency"])
def test_enc_series_rejects_bad_spectra(frequency, density):
    with pytest.raises(ModelError):
        eq.enc_series(frequency, density, 37e-15, 1e-6, 87e-9)


# RESET NOISE

def test_reset_transconductance():
    # (1 + 2) * (1e-7 * 3e-7) / (4e-7)
    assert eq.reset_transconductance(1e-7, 3e-7, 2) == near(2.25e-7)


def test_reset_current_noise_scales_the_mirror_diode():
    # equal gm: 2q (3 nA * (3/2)^2 + 3 nA * 2^2 + 5 nA); the ratio on the output's 5 nA would give 29.75 nA
    assert eq.reset_current_noise(1e-9, 2e-9, 3e-9, 5e-9, 1e-7, 1e-7, 2) == near(2 * Q * 23.75e-9)


@pytest.mark.parametrize("gm_a, gm_b, expected", [
    (1e-7, 3e-7, 23.1875e-9),
    (3e-7, 1e-7, 27.6875e-9),
])
def test_reset_current_noise_weights_each_pair_device_by_the_other_gm(gm_a, gm_b, expected):
    # weights 3 * 3/4 and 3 * 1/4: 2q (1 nA * 2.25^2 + 2 nA * 0.75^2 + 3 nA * 4 + 5 nA), then the reverse
    noise = eq.reset_current_noise(1e-9, 2e-9, 3e-9, 5e-9, gm_a, gm_b, 2)
    assert noise == near(2 * Q * expected)


def test_enc_reset_in_weak_inversion():
    # S_i = 4qI and Gm = I / (2 n U_T) leave ENC^2 = 2 n U_T Cf / q, whatever the current
    n, u_t, cf = 1.3, K * 300.15 / Q, 6e-15
    for current in (1e-9, 10e-9):
        enc = eq.enc_reset(4 * Q * current, current / (2 * n * u_t), cf)
        assert enc == near(math.sqrt(2 * n * u_t * cf / Q))


def test_enc_reset_from_a_balanced_pair_and_mirror():
    # every device at I/2 with gm = I / (2 n U_T) and a unit mirror
    n, u_t, cf, current = 1.3, K * 300.15 / Q, 6e-15, 10e-9
    gm = current / 2 / (n * u_t)
    gm_reset = eq.reset_transconductance(gm, gm, 1)
    noise = eq.reset_current_noise(current / 2, current / 2, current / 2, current / 2, gm, gm, 1)
    assert gm_reset == near(current / (2 * n * u_t))
    assert noise == near(4 * Q * current)
    assert eq.enc_reset(noise, gm_reset, cf) == near(50.1837, rel=1e-5)


# OTHER TERMS

def test_enc_leakage():
    assert eq.enc_leakage(10e-12, 1e-6) == near(7.900322, rel=1e-6)
    with pytest.raises(ModelError):
        eq.enc_leakage(-1e-12, 1e-6)


def test_enc_hold_at_room_temperature():
    # kT/C of 0.5 pF at 27 C, through 6 fF
    assert eq.enc_hold(0.5e-12, 27, 6e-15) == near(3.409311, rel=1e-6)


def test_quadrature():
    assert eq.quadrature(3, 4) == near(5)
    assert eq.quadrature(3, 4, 12) == near(13)


@pytest.mark.parametrize("function, arguments", [
    (eq.effective_feedback, (NAN, 6e-15, 4)),
    (eq.hold_share, (3e-12, NAN)),
    (eq.integration_time_constant, (2e-15, 3e-15, 1e-15, NAN, 1e-6)),
    (eq.white_integral, (NAN, 87e-9)),
    (eq.enc_reset, (1e-26, NAN, 6e-15)),
    (eq.reset_settling, (6e-15, 1.2e-7, NAN, 5e-3)),
    (eq.reset_current_noise, (1e-9, 2e-9, 3e-9, 5e-9, 1e-7, NAN, 2)),
    (eq.leakage_drift, (NAN, 1e-6, 5e-15)),
    (eq.enc_leakage, (NAN, 1e-6)),
    (eq.largest_cleared_hit, (10e-9, NAN, 0.9e-6, 0.15e-6)),
    (eq.largest_cleared_hit, (10e-9, 10e-12, 0.9e-6, NAN)),
    (eq.enc_hold, (0.5e-12, NAN, 6e-15)),
    (eq.enc_hold, (0.5e-12, -300, 6e-15)),
    (eq.largest_leakage, (NAN, 0.97, 3000, 6e-15, 1e-6)),
], ids=["effective_feedback", "hold_share", "integration_time_constant", "white_integral", "enc_reset",
        "reset_settling", "reset_current_noise", "leakage_drift", "enc_leakage", "cleared_hit_leakage",
        "cleared_hit_settling", "enc_hold", "enc_hold_below_absolute_zero", "largest_leakage"])
def test_nan_input_fails(function, arguments):
    with pytest.raises(ModelError):
        function(*arguments)


# RANGE

OUT_LEVELS = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5]
# A0 1000, C_total 30 fF, Cf 5 fF and a 1 % loss put the limit at 1 / (1e-3 + 0.01 / 6) = 375


def test_ceiling_interpolates_the_crossing():
    # 375 lies 3/8 of the way from 300 at 0.4 V up to 500 at 0.3 V
    a_open = [1000, 1000, 900, 500, 300, 100]
    assert eq.ceiling(OUT_LEVELS, a_open, 1000, 30e-15, 5e-15) == near(0.4 - 0.375 * 0.1)


@pytest.mark.parametrize("a_open, expected", [
    ([1000, 500, 300, 800, 900, 350], 0.2 - 0.375 * 0.1),
    ([1000, 900, 350, 800, 500, 300], 0.2 - 25 / 550 * 0.1),
])
def test_ceiling_takes_the_first_crossing(a_open, expected):
    assert eq.ceiling(OUT_LEVELS, a_open, 1000, 30e-15, 5e-15) == near(expected)


@pytest.mark.parametrize("levels, a_open", [
    (OUT_LEVELS, [1000, 900, 800, 700, 600, 500]),
    (OUT_LEVELS, [300, 900, 800, 700, 600, 500]),
    ([], []),
    (OUT_LEVELS[:1], [1000]),
    ([0.0, 0.1, 0.1, 0.3, 0.4, 0.5], [1000, 900, 500, 300, 100, 50]),
    (OUT_LEVELS[::-1], [1000, 900, 500, 300, 100, 50]),
    (OUT_LEVELS, [1000, 900, 500]),
    (OUT_LEVELS, [1000, NAN, 900, 300, 100, 50]),
], ids=["never_falls", "low_at_start", "empty", "one_point", "repeated_level", "falling_levels", "short_gain",
        "nan_gain"])
def test_ceiling_rejects_bad_sweeps(levels, a_open):
    with pytest.raises(ModelError):
        eq.ceiling(levels, a_open, 1000, 30e-15, 5e-15)


def test_out_transfer_with_constant_gain():
    # Cf_eff = 5 fF + 30 fF / 1000; 1e6 e- clips at the top of the sweep
    levels = 0.97 + np.linspace(0, 0.6, 61)
    rise = eq.out_transfer([0, 1000, 10000, 1e6], levels, np.full(61, 1000.0), 5e-15, 30e-15)
    assert rise == near([0, 1000 * Q / 5.03e-15, 10000 * Q / 5.03e-15, 0.6])


def test_out_transfer_with_falling_gain():
    # 1/A = 1e-3 + 0.1 V, so Q(V) = (Cf + 30 fF * 1e-3) V + 30 fF * 0.1 V^2 / 2
    levels = np.linspace(0, 0.6, 601)
    a_open = 1 / (1e-3 + 0.1 * levels)
    charge = 10000 * Q
    linear, quadratic = 5e-15 + 30e-15 * 1e-3, 30e-15 * 0.1 / 2
    expected = (-linear + math.sqrt(linear**2 + 4 * quadratic * charge)) / (2 * quadratic)
    assert eq.out_transfer([10000], levels, a_open, 5e-15, 30e-15)[0] == near(expected, rel=1e-5)


@pytest.mark.parametrize("electrons, a_open", [
    ([-1], [1000, 1000, 1000]),
    ([100], [1000, 0, 1000]),
    ([100], [1000, NAN, 1000]),
    ([NAN], [1000, 1000, 1000]),
], ids=["negative_charge", "zero_gain", "nan_gain", "nan_charge"])
def test_out_transfer_rejects_bad_inputs(electrons, a_open):
    with pytest.raises(ModelError):
        eq.out_transfer(electrons, [0.0, 0.1, 0.2], a_open, 5e-15, 30e-15)


def test_largest_leakage():
    # a full 3000 e- on 6 fF takes 80.1 mV of the 230 mV room
    assert eq.largest_leakage(1.2, 0.97, 3000, 6e-15, 1e-6) == near(8.993470e-10, rel=1e-6)


@pytest.mark.parametrize("v_ceiling, v_pedestal", [(0.97, 1.2), (1.0, 0.97)])
def test_largest_leakage_clamps_at_zero(v_ceiling, v_pedestal):
    assert eq.largest_leakage(v_ceiling, v_pedestal, 3000, 6e-15, 1e-6) == 0.0


def test_reset_settling():
    # 50 ns times ln(10 nA / (120 nS * 5 mV))
    assert eq.reset_settling(6e-15, 1.2e-7, 10e-9, 5e-3) == near(1.406705e-7, rel=1e-6)
    assert eq.reset_settling(6e-15, 1.2e-7, 0.5e-9, 5e-3) == 0.0


def test_largest_cleared_hit():
    # (10 nA - 10 pA) over 0.9 us less 0.15 us of settling
    assert eq.largest_cleared_hit(10e-9, 10e-12, 0.9e-6, 0.15e-6) == near(46764.51, rel=1e-6)


@pytest.mark.parametrize("slew, leakage, t_reset, t_settle", [
    (10e-9, 10e-12, 0.15e-6, 0.9e-6),
    (10e-12, 10e-9, 0.9e-6, 0.15e-6),
])
def test_largest_cleared_hit_clamps_at_zero(slew, leakage, t_reset, t_settle):
    assert eq.largest_cleared_hit(slew, leakage, t_reset, t_settle) == 0.0


def test_largest_cleared_hit_rejects_negative_settling():
    with pytest.raises(ModelError):
        eq.largest_cleared_hit(10e-9, 10e-12, 0.9e-6, -1e-9)


# NETLISTS

def paths(roles):
    return {role: [device[0] for device in devices] for role, devices in roles.items()}


def test_schematic_pixel_is_flattened_with_leaf_nets():
    devices = blocks.flat_devices(SCHEMATIC, "pixel_core")
    assert len(devices) == 19
    assert ("xreset.xma", "sky130_fd_pr__nfet_01v8", "xreset.mir", "xreset.ga", "xreset.z", "vss") in devices
    assert ("xpreamp.xm1", "sky130_fd_pr__pfet_01v8_lvt", "xpreamp.np", "in", "vdd", "vdd") in devices
    assert ("xsample.xm1", "sky130_fd_pr__nfet_01v8", "out", "sample", "hold", "vss") in devices


def test_schematic_pixel_roles():
    roles = blocks.pixel_roles(blocks.flat_devices(SCHEMATIC, "pixel_core"))
    assert paths(roles) == {
        "input": ["xpreamp.xm1"],
        "load": ["xpreamp.xm4"],
        "pair_a": ["xreset.xma"],
        "pair_b": ["xreset.xmb"],
        "mirror_in": ["xreset.xm7"],
        "mirror_out": ["xreset.xm8"],
        "tail": ["xreset.xmt"],
    }


def test_schematic_ngspice_paths():
    roles = blocks.pixel_roles(blocks.flat_devices(SCHEMATIC, "pixel_core"))
    input_path = blocks.ngspice_path(blocks.RESET_PIXEL, roles["input"][0])
    assert input_path == "@m.xreset.xpreamp.xm1.msky130_fd_pr__pfet_01v8_lvt"
    queries = blocks.device_queries(roles).splitlines()
    assert "let op_xreset_pair_a_0_id = @m.xreset.xreset.xma.msky130_fd_pr__nfet_01v8[id]" in queries
    assert "let op_xdrive_in_input_0_gm = @m.xdrive_in.xpreamp.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]" in queries
    assert 'echo "op_xreset_tail_0_id = $&op_xreset_tail_0_id"' in queries
    assert not any(line.startswith("let op_xreset_tail_0_gm") for line in queries)


def test_extracted_pixel_roles_count_every_finger_and_skip_dummies():
    devices = blocks.flat_devices(EXTRACTED, "pixel_core")
    assert len(devices) == 19
    assert ("x3", "sky130_fd_pr__pfet_01v8_lvt", "xpreamp_np", "vcasp", "out", "vdd") in devices
    roles = blocks.pixel_roles(devices)
    assert paths(roles) == {
        "input": ["x5", "x6"],
        "load": ["x10"],
        "pair_a": ["x0"],
        "pair_b": ["x7", "x8"],
        "mirror_in": ["x11"],
        "mirror_out": ["x12"],
        "tail": ["x9"],
    }
    assert blocks.ngspice_path(blocks.RESET_PIXEL, roles["pair_b"][1]) == "@m.xreset.x8.msky130_fd_pr__nfet_01v8"


def test_netlist_without_pixel_core_fails(tmp_path):
    netlist = tmp_path / "pixel.spice"
    netlist.write_text(SCHEMATIC.read_text().replace("pixel_core", "pixel_wired"))
    with pytest.raises(ModelError, match="no subcircuit pixel_core"):
        blocks.flat_devices(netlist, "pixel_core")


@pytest.mark.parametrize("copy", [str, str.upper], ids=["same_case", "upper_case"])
def test_subcircuit_defined_twice_fails(tmp_path, copy):
    # a second sample_hold with a wider switch, as a stale include would bring in
    text = SCHEMATIC.read_text()
    leaf = text[text.index(".subckt sample_hold"):]
    netlist = tmp_path / "pixel.spice"
    netlist.write_text(text + "\n" + copy(leaf.replace("W=1 ", "W=2 ")))
    with pytest.raises(ModelError, match="subcircuit sample_hold is defined twice"):
        blocks.flat_devices(netlist, "pixel_core")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such netlist"):
        blocks.flat_devices(tmp_path / "pixel.spice", "pixel_core")


@pytest.mark.parametrize("removed, role", [
    ("X9 ", "tail"),
    ("X10 ", "current-source load"),
    ("X11 ", "mirror diode"),
    ("X12 ", "mirror output"),
    ("X0 ", "pair's mirror side"),
])
def test_pixel_without_a_role_fails(tmp_path, removed, role):
    netlist = tmp_path / "pixel.spice"
    lines = EXTRACTED.read_text().splitlines()
    netlist.write_text("\n".join(line for line in lines if not line.startswith(removed)) + "\n")
    with pytest.raises(ModelError, match=f"is the {role}"):
        blocks.pixel_roles(blocks.flat_devices(netlist, "pixel_core"))


# TAIL STACK

def tail_stack(tmp_path, text=None):
    netlist = tmp_path / "pixel.spice"
    netlist.write_text(TAIL_STACK.read_text() if text is None else text)
    return blocks.pixel_roles(blocks.flat_devices(netlist, "pixel_core"))


def test_tail_stack_roles():
    # bottom units, a swapped unit and a dummy come first in the netlist
    roles = blocks.pixel_roles(blocks.flat_devices(TAIL_STACK, "pixel_core"))
    assert paths(roles) == {
        "input": ["xpreamp.xm1"],
        "load": ["xpreamp.xm4"],
        "pair_a": ["xreset.xma"],
        "pair_b": ["xreset.xmb"],
        "mirror_in": ["xreset.xm7"],
        "mirror_out": ["xreset.xm8"],
        "tail": ["xreset.xmt1", "xreset.xmt2"],
    }


def test_tail_stack_roles_in_either_order(tmp_path):
    lines = TAIL_STACK.read_text().splitlines()
    units = [line for line in lines if line.startswith("XMT")]
    others = [line for line in lines if not line.startswith("XMT")]
    at = others.index(".subckt soft_reset IN OUT VREF VBRST VZ VG RST PRESET VDD VSS") + 1
    reordered = others[:at] + units[::-1] + others[at:]
    assert paths(tail_stack(tmp_path, "\n".join(reordered) + "\n"))["tail"] == ["xreset.xmt2", "xreset.xmt1"]


@pytest.mark.parametrize("units, top", [
    # four in parallel
    (["XMT1 T VBRST VSS VSS", "XMT2 VSS VBRST T VSS", "XMT3 T VBRST VSS VSS", "XMT4 T VBRST VSS VSS"],
     ["xreset.xmt1", "xreset.xmt2", "xreset.xmt3", "xreset.xmt4"]),
    # four in series
    (["XMT1 T VBRST N1 VSS", "XMT2 N2 VBRST N1 VSS", "XMT3 N2 VBRST N3 VSS", "XMT4 N3 VBRST VSS VSS"],
     ["xreset.xmt1"]),
])
def test_tail_units_in_parallel_and_in_series(tmp_path, units, top):
    text = TAIL_STACK.read_text()
    for line in text.splitlines():
        if line.startswith("XMT") and not line.startswith("XMTD"):
            number = line[3]
            replacement = next(unit for unit in units if unit.startswith(f"XMT{number} "))
            text = text.replace(line, replacement + " sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 mult=1 m=1")
    assert sorted(paths(tail_stack(tmp_path, text))["tail"]) == top


def tail_stack_log(folder, roles, values):
    lines = []
    for line in blocks.device_queries(roles).splitlines():
        if line.startswith("let "):
            label = line.split()[1]
            if label in values or not label.startswith("op_xreset_tail"):
                lines.append(f"{label} = {values.get(label, 1e-9):.6e}")
    log = folder / "blocks.log"
    log.write_text("\n".join(lines) + "\n")
    return log


def test_tail_current_is_the_current_into_the_top_node(tmp_path):
    # each unit carries half of a 10 nA tail, and XMT2 is drawn swapped
    roles = blocks.pixel_roles(blocks.flat_devices(TAIL_STACK, "pixel_core"))
    log = tail_stack_log(tmp_path, roles, {"op_xreset_tail_0_id": 5e-9, "op_xreset_tail_1_id": -5e-9})
    totals = blocks.read_devices(log, roles)
    assert totals["tail_id"] == near(10e-9)
    assert "tail_gm" not in totals


def test_tail_current_needs_every_top_unit(tmp_path):
    roles = blocks.pixel_roles(blocks.flat_devices(TAIL_STACK, "pixel_core"))
    log = tail_stack_log(tmp_path, roles, {"op_xreset_tail_0_id": 5e-9})
    with pytest.raises(MeasureError, match="not printed: op_xreset_tail_1_id"):
        blocks.read_devices(log, roles)


@pytest.mark.parametrize("changes, message", [
    # TMID also meets the steering switch, so the stack has two top nodes
    ([("XMS2 VDD RSTB T VSS", "XMS2 VDD RSTB TMID VSS")], "one top node"),
    # the bottom units end on a net of their own, not VSS
    ([("XMT3 TMID VBRST VSS VSS", "XMT3 TMID VBRST NB VSS"), ("XMT4 VSS VBRST TMID VSS", "XMT4 NB VBRST TMID VSS")],
     "one top node"),
    # nothing steers the top node
    ([("XMS1 Z RST T VSS", "XMS1 Z RST Z VSS"), ("XMS2 VDD RSTB T VSS", "XMS2 VDD RSTB VDD VSS")], "meets nothing"),
])
def test_broken_tail_stack_fails(tmp_path, changes, message):
    text = TAIL_STACK.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    with pytest.raises(ModelError, match=message):
        tail_stack(tmp_path, text)


def test_pixel_without_tail_units_fails(tmp_path):
    lines = [line for line in TAIL_STACK.read_text().splitlines() if not line.startswith("XMT")]
    with pytest.raises(ModelError, match="is the tail"):
        tail_stack(tmp_path, "\n".join(lines) + "\n")


# DEVICE READINGS

@pytest.fixture
def extracted_roles():
    return blocks.pixel_roles(blocks.flat_devices(EXTRACTED, "pixel_core"))


def test_device_totals_add_finger_magnitudes(extracted_roles):
    # the second finger of the pair and of the input device is drawn swapped and reports a negative current
    totals = blocks.read_devices(CASES / "blocks" / "blocks.log", extracted_roles)
    assert totals["pair_b_id"] == near(4.76e-9)
    assert totals["pair_b_gm"] == near(1.23e-7)
    assert totals["input_id"] == near(3.0e-6)
    assert totals["input_gm"] == near(4.26e-5)
    assert totals["tail_id"] == near(9.74e-9)
    assert totals["mirror_out_gm"] / totals["mirror_in_gm"] == near(78 / 81)


@pytest.mark.parametrize("line, replacement, message", [
    ("op_xreset_pair_b_1_id = -2.36E-09", "", "not printed: op_xreset_pair_b_1_id"),
    ("op_xreset_tail_0_id = 9.74E-09", "op_xreset_tail_0_id = undefined", "not a number"),
])
def test_device_log_faults(tmp_path, extracted_roles, line, replacement, message):
    log = tmp_path / "blocks.log"
    log.write_text((CASES / "blocks" / "blocks.log").read_text().replace(line, replacement))
    with pytest.raises(MeasureError, match=message):
        blocks.read_devices(log, extracted_roles)


# BLOCK TABLES

@pytest.fixture
def block_folder(tmp_path):
    folder = tmp_path / "blocks"
    shutil.copytree(CASES / "blocks", folder)
    return folder


def test_block_parameters(block_folder, extracted_roles):
    parameters = blocks.read_parameters(block_folder, extracted_roles)
    assert parameters["cf_port"] == near(5.84e-15)
    assert parameters["pair_b_id"] == near(4.76e-9)
    assert parameters["reset_step"] == near(12e-3)
    assert parameters["sample_step"] == near(-3.5e-3)
    assert parameters["power_bias"] == near(21e-6)
    assert parameters["power_pixel"] == near(5.6e-6)
    assert parameters["power_pad"] == near(340e-6)
    assert parameters["bus_levels"][0] == near(0.37284)
    assert parameters["pad_levels"][-1] == near(0.944)
    # five points from 0.97 V to 0.99 V, resampled
    assert parameters["out_levels"] == near(np.linspace(0.97, 0.99, 241).tolist())
    # OUT's current rises 25 nA per volt, so A = 37.8 uS / 25 nS all along
    assert parameters["open_loop_along_out"] == near([1512] * 241)
    assert parameters["noise_frequency"] == near([1e3, 1e4, 1e5, 1e6, 1e7])
    assert parameters["input_noise_density"][-1] == near((35e-9) ** 2)


def write_out_sweep(folder, levels, currents):
    rows = [" v-sweep         out_level       out_current"]
    rows += [f" {level - levels[0]:.12e} {level:.12e} {current:.12e}" for level, current in zip(levels, currents)]
    (folder / "out_sweep.txt").write_text("\n".join(rows) + "\n")


def test_open_loop_gain_follows_the_slope_of_out_current(block_folder, extracted_roles):
    # OUT's conductance rises from 25 nS by 100 nS per volt, a quadratic current that the spline reproduces
    levels = 0.97 + np.linspace(0, 0.6, 7)
    rise = levels - 0.97
    write_out_sweep(block_folder, levels, 25e-9 * rise + 50e-9 * rise ** 2)
    parameters = blocks.read_parameters(block_folder, extracted_roles)
    fine = np.linspace(0.97, 1.57, 241)
    assert parameters["out_levels"] == near(fine.tolist())
    assert parameters["open_loop_along_out"] == near((37.8e-6 / (25e-9 + 100e-9 * (fine - 0.97))).tolist())
    assert parameters["open_loop_along_out"][0] == near(1512)
    assert parameters["open_loop_along_out"][-1] == near(37.8e-6 / 85e-9)


@pytest.mark.parametrize("levels", [
    [0.97, 0.98, 0.99],
    [0.97, 0.98, 0.98, 0.99],
    [0.97, 0.99, 0.98, 1.0],
], ids=["three_levels", "repeated_level", "falling_level"])
def test_out_sweep_needs_four_rising_levels(block_folder, extracted_roles, levels):
    write_out_sweep(block_folder, levels, [25e-9 * (level - 0.97) for level in levels])
    with pytest.raises(ModelError, match="four or more rising levels"):
        blocks.read_parameters(block_folder, extracted_roles)


@pytest.mark.parametrize("level", ["power_bias", "power_pixel", "power_pad", "reset_step", "sample_step"])
def test_missing_level_fails(block_folder, extracted_roles, level):
    log = block_folder / "blocks.log"
    lines = log.read_text().splitlines()
    log.write_text("\n".join(line for line in lines if not line.startswith(f"{level} =")) + "\n")
    with pytest.raises(MeasureError, match=f"not printed: {level}"):
        blocks.read_parameters(block_folder, extracted_roles)


@pytest.mark.parametrize("name, old, new, error, match", [
    ("blocks.log", "c_read_port = 2.23e-14", "c_read_port = -2.23e-14", ModelError, "c_read_port"),
    ("input_noise.txt", "input_density", "onoise_spectrum", ModelError, "lacks input_density"),
    ("out_sweep.txt", None, " v-sweep         out_level       out_current\n", MeasureError, "fewer than two"),
    ("out_sweep.txt", "5.00000000e-10", "1.00000000e-10", ModelError, "conductance"),
], ids=["negative_port_value", "table_without_its_column", "empty_table", "falling_out_current"])
def test_garbled_block_output_fails(block_folder, extracted_roles, name, old, new, error, match):
    path = block_folder / name
    path.write_text(new if old is None else path.read_text().replace(old, new))
    with pytest.raises(error, match=match):
        blocks.read_parameters(block_folder, extracted_roles)


# WHOLE MODEL

def corner_parameters():
    bus = np.linspace(0.37, 1.57, 241)
    out = 0.97 + np.linspace(0, 0.6, 121)
    frequency = np.geomspace(1e3, 1e8, 101)
    return {
        "gm_port": 38e-6, "g_out_port": 25e-9, "c_in_port": 32e-15, "cf_port": 5.8e-15, "c_out_port": 509e-15,
        "c_hold_port": 527e-15, "c_read_port": 22e-15, "v_out_reset": 0.97, "v_vpre": 0.97,
        "reset_step": 12e-3, "sample_step": -4e-3,
        "pair_a_id": 5e-9, "pair_b_id": 4.8e-9, "mirror_in_id": 5e-9, "mirror_out_id": 4.8e-9, "tail_id": 9.7e-9,
        "pair_a_gm": 1.3e-7, "pair_b_gm": 1.24e-7, "mirror_in_gm": 8.1e-8, "mirror_out_gm": 7.8e-8,
        "input_gm": 42.6e-6, "power_bias": 21e-6, "power_pixel": 5.6e-6, "power_pad": 340e-6,
        "bus_levels": bus.tolist(), "pad_levels": (0.98 * (bus - 0.37)).tolist(),
        "out_levels": out.tolist(), "open_loop_along_out": (1100 / (1 + ((out - 0.97) / 0.25) ** 4)).tolist(),
        "noise_frequency": frequency.tolist(), "input_noise_density": ((35e-9) ** 2 * (1 + 7e5 / frequency)).tolist(),
    }


@pytest.fixture(scope="module")
def figures():
    return bench.model(corner_parameters(), 27)


def test_model_input_capacitance_leaves_out_cf(figures):
    assert figures["c_input_ff"] == near(5.5 + 32 - 5.8)


def test_model_gain(figures):
    cf_eff = 5.8e-15 + 37.5e-15 / (38e-6 / 25e-9)
    assert figures["model_gain_mv_per_fc"] == near(527 / 549 * 0.98 / cf_eff * 1e-12, rel=1e-6)


def test_model_pedestal(figures):
    # hold level 0.97 V + 12 mV - 4 mV + 10 pA * 1 us / Cf_eff, shared with the 0.97 V precharge
    cf_eff = 5.8e-15 + 37.5e-15 / (38e-6 / 25e-9)
    v_hold = 0.97 + 12e-3 - 4e-3 + 10e-12 * 1e-6 / cf_eff
    v_bus = 527 / 549 * v_hold + 22 / 549 * 0.97
    assert figures["model_pedestal_v"] == near(0.98 * (v_bus - 0.37))


def test_model_tau_i_counts_cf_once(figures):
    c_input, c_out, cf = 31.7e-15, 509e-15 - 5.8e-15, 5.8e-15
    tau_i = (c_input * c_out + cf * (c_input + c_out)) / (cf * 38e-6 + 25e-9 * (c_input + cf))
    assert figures["tau_i_ns"] == near(tau_i * 1e9, rel=1e-4)
