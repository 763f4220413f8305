import os
import sys
from pathlib import Path

import measure

COLUMNS = range(4)

# OUT moves with the RST edge before RST crosses its threshold, so the final level is taken this much earlier.
RESET_GUARD = 5e-9


def _names(prefix):
    return [f"{prefix}{column}" for column in COLUMNS]


def _columns(values, prefix):
    return [values[name] for name in _names(prefix)]


def channel(folder):
    names = _names("ped_pad") + _names("hit_pad") + _names("early_pad") + ["electrons"]
    values = measure.read_values(folder / "run.log", names)
    hit = _columns(values, "hit_pad")
    pedestal = _columns(values, "ped_pad")
    return {
        "min_signal_mv": measure.min_signal_mv(hit, pedestal),
        "gain_mv_per_fc": min(measure.gain_mv_per_fc(a, b, values["electrons"]) for a, b in zip(hit, pedestal)),
        "settle_error_mv": measure.settle_error_mv(_columns(values, "early_pad"), hit),
    }


def gain(folder):
    values = measure.read_values(folder / "run.log", ["pad_nohit", "pad_hit", "electrons"])
    return {"gain_mv_per_fc": measure.gain_mv_per_fc(values["pad_hit"], values["pad_nohit"], values["electrons"])}


def linearity(folder):
    steps = [f"step{index}" for index in range(7)]
    charges = [f"electrons{index}" for index in range(7)]
    values = measure.read_values(folder / "run.log", steps + charges)
    return {"inl_pct": measure.inl_pct([values[name] for name in charges], [values[name] for name in steps])}


def recovery(folder):
    names = _names("ped_before") + _names("ped_after") + _names("ped_overload") + ["t_rst_rise", "t_rst_fall"]
    values = measure.read_values(folder / "run.log", names)
    before = _columns(values, "ped_before")
    waveform = measure.read_columns(folder / "reset_out.txt")
    final = values["t_rst_fall"] - RESET_GUARD
    settle = measure.settling_time(waveform["time"], waveform["out0"], values["t_rst_rise"], final, 1e-3)
    return {
        "pedestal_shift_mv": measure.pedestal_shift_mv(before, _columns(values, "ped_after")),
        "overload_shift_mv": measure.pedestal_shift_mv(before, _columns(values, "ped_overload")),
        "reset_settle_ns": settle * 1e9,
    }


def injection(folder):
    names = _names("ped") + _names("sensor") + _names("inject") + ["electrons", "cinj_tt", "vtp"]
    values = measure.read_values(folder / "run.log", names)
    pedestal = _columns(values, "ped")
    deltas = [level - base for level, base in zip(_columns(values, "inject"), pedestal)]
    column = measure.injected_column(deltas)
    injected = values["cinj_tt"] * values["vtp"] / measure.ELECTRON
    sensor_gain = measure.gain_mv_per_fc(values[f"sensor{column}"], pedestal[column], values["electrons"])
    injection_gain = measure.gain_mv_per_fc(values[f"inject{column}"], pedestal[column], injected)
    return {
        "injected_column": column,
        "injected_electrons": injected,
        "sensor_gain_mv_per_fc": sensor_gain,
        "injection_gain_mv_per_fc": injection_gain,
        "gain_mismatch_pct": measure.gain_mismatch_pct(injection_gain, sensor_gain),
    }


def _without(vectors, pattern):
    """Total output noise density less the generators whose names hold pattern."""
    total = vectors["onoise_spectrum"] ** 2
    chosen, part = measure.device_contributions(vectors, pattern)
    rest = total - part
    if (rest < -1e-6 * total).any():
        raise measure.MeasureError(f"the generators of {pattern} exceed the total")
    return chosen, rest.clip(min=0)


def noise(folder):
    values = measure.read_values(folder / "run.log", ["cf_eff", "c_hold", "t_acq", "i_leak"])
    if "SIGNOFF_TEMP" not in os.environ:
        raise measure.MeasureError("SIGNOFF_TEMP is not set")
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    cf = values["cf_eff"]
    reset = measure.read_columns(folder / "noise_reset.txt")
    acquisition = measure.read_columns(folder / "noise_acq.txt")

    # The charge frozen on IN comes from the reset network and the bias lines behind it. The preamplifier's own
    # noise in reset is not frozen: after turn-off it reappears as the gated series term of the acquisition.
    preamp, frozen = _without(reset, ".xpreamp.")
    pair, series = _without(acquisition, ".xreset.")
    terms = {
        "enc_reset_e": measure.enc_frozen(reset["frequency"], frozen, cf),
        "enc_series_e": measure.enc_gated(acquisition["frequency"], series, cf, values["t_acq"]),
        "enc_leakage_e": measure.enc_leakage(values["i_leak"], values["t_acq"]),
        "enc_hold_e": measure.enc_hold(values["c_hold"], temp_c, cf),
    }
    terms["enc_e"] = measure.quadrature(*terms.values())
    terms["preamp_generators"] = len(preamp)
    terms["pair_generators"] = len(pair)
    return terms


BENCHES = {
    "channel": channel,
    "gain": gain,
    "linearity": linearity,
    "recovery": recovery,
    "injection": injection,
    "noise": noise,
}


def run(bench, folder):
    for name, value in BENCHES[bench](Path(folder)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: post.py {{{'|'.join(BENCHES)}}}")
    if "SIGNOFF_DIR" not in os.environ:
        raise SystemExit("post.py: SIGNOFF_DIR is not set")
    try:
        run(sys.argv[1], os.environ["SIGNOFF_DIR"])
    except measure.MeasureError as error:
        raise SystemExit(f"post.py {sys.argv[1]}: {error}") from None
