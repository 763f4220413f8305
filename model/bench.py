import json
import sys
from pathlib import Path

import numpy as np

import blocks
import equations as eq
import measure

# FRAME OF THE CHANNEL
T_ACQ = 1e-6  # reset off to the end of sampling
T_RESET = 1e-6
T_PRESET = 100e-9  # first reset cycle, which parks Z and the mirror gate
I_LEAK = 10e-12
C_DETECTOR = 5.5e-15
FULL_SCALE = 3000  # electrons, the top of the linearity range
RECOVERY_LIMIT = 5e-3  # V at the pad, the next frame's pedestal shift
GAIN_ELECTRONS = 600
INL_ELECTRONS = [0, 500, 1000, 1500, 2000, 2500, 3000]


def model(parameters, temp_c, t_acq=T_ACQ, i_leak=I_LEAK):
    """Every figure of the model from the block parameters of one corner."""
    p = parameters
    c_input = C_DETECTOR + p["c_in_port"] - p["cf_port"]
    cf = p["cf_port"]
    a0 = eq.open_loop_gain(p["gm_port"], p["g_out_port"])
    cf_eff = eq.effective_feedback(cf, c_input, a0)
    share = eq.hold_share(p["c_hold_port"], p["c_read_port"])

    v_hold = eq.held_pedestal(p["v_out_reset"], p["reset_step"], p["sample_step"], i_leak, t_acq, cf_eff)
    v_bus = eq.bus_level(v_hold, p["v_vpre"], share)
    a_follower = eq.follower_gain(v_bus, p["bus_levels"], p["pad_levels"])
    gain = eq.charge_gain(cf, c_input, a0, p["c_hold_port"], p["c_read_port"], a_follower)

    # noise
    # OUT's port capacitance was taken with IN at AC ground, so it holds Cf.
    c_out = p["c_out_port"] - cf
    tau_i = eq.integration_time_constant(c_input, c_out, cf, p["gm_port"], p["g_out_port"])
    frequency = np.asarray(p["noise_frequency"])
    density = np.asarray(p["input_noise_density"])
    white = float(density[-1])
    mirror_ratio = p["mirror_out_gm"] / p["mirror_in_gm"]
    gm_reset = eq.reset_transconductance(p["pair_a_gm"], p["pair_b_gm"], mirror_ratio)
    current_noise = eq.reset_current_noise(p["pair_a_id"], p["pair_b_id"], p["mirror_in_id"], p["mirror_out_id"],
                                           p["pair_a_gm"], p["pair_b_gm"], mirror_ratio)
    terms = {
        "enc_series_e": eq.enc_series(frequency, density, c_input + cf, t_acq, tau_i),
        "enc_reset_e": eq.enc_reset(current_noise, gm_reset, cf_eff),
        "enc_leakage_e": eq.enc_leakage(i_leak, t_acq),
        "enc_hold_e": eq.enc_hold(p["c_hold_port"], temp_c, cf_eff),
    }

    # range
    v_ceiling = eq.ceiling(p["out_levels"], p["open_loop_along_out"], a0, c_input + cf, cf)
    slew = mirror_ratio * p["tail_id"]
    tolerance = RECOVERY_LIMIT / (share * a_follower)
    settle = eq.reset_settling(cf_eff, gm_reset, slew, tolerance)

    figures = {
        "model_gain_mv_per_fc": eq.mv_per_fc(gain),
        "model_inl_pct": measure.inl_pct(INL_ELECTRONS, pad_levels(p, INL_ELECTRONS, t_acq, i_leak)),
        "model_pedestal_v": eq.pedestal(v_hold, p["v_vpre"], share, p["bus_levels"], p["pad_levels"]),
        "reset_step_mv": p["reset_step"] * 1e3,
        "sample_step_mv": p["sample_step"] * 1e3,
        "cf_ff": cf * 1e15,
        "c_input_ff": c_input * 1e15,
        "c_out_ff": c_out * 1e15,
        "gm_us": p["gm_port"] * 1e6,
        "gm_input_device_us": p["input_gm"] * 1e6,
        "open_loop_gain": a0,
        "feedback_error_pct": (cf_eff / cf - 1) * 100,
        "hold_share": share,
        "follower_gain": a_follower,
        "tau_i_ns": tau_i * 1e9,
        "noise_bandwidth_mhz": eq.white_integral(t_acq, tau_i) / 1e6,
        "white_nv_per_rthz": white ** 0.5 * 1e9,
        "excess_noise_factor": white * p["gm_port"] / (4 * eq.BOLTZMANN * (temp_c + 273.15)),
        "noise_at_100khz_nv_per_rthz": float(np.interp(1e5, frequency, density)) ** 0.5 * 1e9,
        "gm_reset_ns": gm_reset * 1e9,
        "tail_na": p["tail_id"] * 1e9,
        **terms,
        "enc_e": eq.quadrature(*terms.values()),
        "ceiling_v": v_ceiling,
        "largest_leakage_na": eq.largest_leakage(v_ceiling, p["v_out_reset"] + p["reset_step"], FULL_SCALE, cf_eff,
                                                 t_acq) * 1e9,
        "largest_cleared_hit_e": eq.largest_cleared_hit(slew, i_leak, T_RESET - T_PRESET, settle),
        "power_pixel_uw": p["power_pixel"] * 1e6,
        "power_bias_uw": p["power_bias"] * 1e6,
        "power_pad_uw": p["power_pad"] * 1e6,
    }
    return figures


def pad_levels(parameters, electrons, t_acq=T_ACQ, i_leak=I_LEAK):
    """Pad level for each charge, with the leakage's charge of the frame added."""
    p = parameters
    cf = p["cf_port"]
    c_total = C_DETECTOR + p["c_in_port"]
    leakage = i_leak * t_acq / eq.ELECTRON
    rise = eq.out_transfer(np.asarray(electrons) + leakage, p["out_levels"], p["open_loop_along_out"], cf,
                           c_total)
    share = eq.hold_share(p["c_hold_port"], p["c_read_port"])
    start = p["v_out_reset"] + p["reset_step"] + p["sample_step"]
    return [eq.pedestal(start + v, p["v_vpre"], share, p["bus_levels"], p["pad_levels"]) for v in rise]


def transistor_gain(folder):
    values = measure.read_values(folder / "gain.log", ["pad_nohit", "pad_hit", "electrons"])
    if values["electrons"] != GAIN_ELECTRONS:
        raise eq.ModelError(f"the gain frames inject {values['electrons']:g} e-, not {GAIN_ELECTRONS}")
    return measure.gain_mv_per_fc(values["pad_hit"], values["pad_nohit"], values["electrons"]), values["pad_nohit"]


def main():
    run = blocks.corner()
    folder = Path(run["SIGNOFF_DIR"])
    roles = blocks.write_decks(folder, run["SIGNOFF_HEADER"], run["SIGNOFF_NETLIST"])
    blocks.write_gain_deck(folder, run["SIGNOFF_HEADER"], run["SIGNOFF_NETLIST"])
    blocks.run_ngspice(folder, "blocks.sp")
    blocks.run_ngspice(folder, "gain.sp")

    parameters = blocks.read_parameters(folder, roles)
    parameters["corner"] = run["SIGNOFF_CORNER"]
    parameters["temp_c"] = float(run["SIGNOFF_TEMP"])
    parameters["vdd"] = float(run["SIGNOFF_VDD"])
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))

    figures = model(parameters, parameters["temp_c"])
    gain, pedestal = transistor_gain(folder)
    figures["transistor_gain_mv_per_fc"] = gain
    figures["gain_error_pct"] = abs(figures["model_gain_mv_per_fc"] - gain) / gain * 100
    figures["transistor_pedestal_v"] = pedestal
    figures["pedestal_error_mv"] = (figures["model_pedestal_v"] - pedestal) * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (eq.ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
