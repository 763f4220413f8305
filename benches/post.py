import os
import sys
from pathlib import Path

import loopgain
import measure

COLUMNS = range(4)

# OUT moves with the RST edge before RST crosses its threshold, so the final level is taken this much earlier.
RESET_GUARD = 5e-9

# START-UP
# Times count from the start of the supply ramp. The last 10 us of the run must be flat, so that the final levels are final.
BIAS_LINES = ["vbn", "vcasn", "vcasp", "vbrst", "vref", "vpre", "vz", "vg", "vbsf"]
PROBE_CURRENTS = ["load", "tail"]
LINE_TOLERANCE = 10e-3
CURRENT_TOLERANCE = 0.1
STARTUP_QUIET = 10e-6


def _names(prefix):
    return [f"{prefix}{column}" for column in COLUMNS]


def _columns(values, prefix):
    return [values[name] for name in _names(prefix)]


def channel(folder):
    names = _names("ped_pad") + _names("hit_pad") + _names("early_pad") + _names("electrons")
    values = measure.read_values(folder / "run.log", names)
    hit = _columns(values, "hit_pad")
    pedestal = _columns(values, "ped_pad")
    charges = _columns(values, "electrons")
    if any(later <= earlier for earlier, later in zip(charges, charges[1:])):
        raise measure.MeasureError("the charges must rise from column 0 to column 3")
    return {
        "min_signal_mv": measure.min_signal_mv(hit, pedestal),
        "gain_mv_per_fc": min(measure.gain_mv_per_fc(a, b, q) for a, b, q in zip(hit, pedestal, charges)),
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


def large_hit(folder):
    names = _names("ped_before") + _names("ped_large") + ["ped_large_next0"]
    values = measure.read_values(folder / "run.log", names)
    before = _columns(values, "ped_before")
    large = _columns(values, "ped_large")
    return {
        "neighbour_shift_mv": measure.pedestal_shift_mv(before[1:], large[1:]),
        "hit_pixel_shift_mv": measure.pedestal_shift_mv(before[:1], large[:1]),
        "hit_pixel_shift2_mv": measure.pedestal_shift_mv(before[:1], [values["ped_large_next0"]]),
    }


def startup(folder):
    waveform = measure.read_columns(folder / "startup.txt")
    names = BIAS_LINES + PROBE_CURRENTS
    missing = [name for name in ["time"] + names if name not in waveform]
    if missing:
        raise measure.MeasureError(f"startup.txt lacks {', '.join(missing)}")
    time = waveform["time"]
    times = measure.settling_times(
        time,
        {name: waveform[name] for name in names},
        0.0,
        time[-1],
        STARTUP_QUIET,
        absolute={name: LINE_TOLERANCE for name in BIAS_LINES},
        relative={name: CURRENT_TOLERANCE for name in PROBE_CURRENTS},
    )
    figures = {f"{name}_us": value * 1e6 for name, value in times.items()}
    figures["time_us"] = max(times.values()) * 1e6
    return figures


def kit_mim_parameters():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return measure.mim_parameters(root / "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice")


def injection(folder, mim_parameters=None):
    names = _names("ped") + _names("sensor") + _names("inject")
    names += ["electrons", "vtp_low", "electrons_high", "vtp_high", "inject_high0", "sensor_high3"]
    values = measure.read_values(folder / "run.log", names)

    # Cinj at typical, from the pixel_core netlist that this run simulated
    area_density, edge = mim_parameters or kit_mim_parameters()
    cinj = measure.injection_capacitance(folder / "cells.spice", area_density, edge)

    pedestal = _columns(values, "ped")
    deltas = [level - base for level, base in zip(_columns(values, "inject"), pedestal)]
    column = measure.injected_column(deltas)
    injected = cinj * values["vtp_low"] / measure.ELECTRON
    sensor_gain = measure.gain_mv_per_fc(values[f"sensor{column}"], pedestal[column], values["electrons"])
    injection_gain = measure.gain_mv_per_fc(values[f"inject{column}"], pedestal[column], injected)

    # 3000 e-: column 0 injected, column 3 hit by the sensor in the same frame
    injected_high = cinj * values["vtp_high"] / measure.ELECTRON
    sensor_high = measure.gain_mv_per_fc(values["sensor_high3"], pedestal[3], values["electrons_high"])
    injection_high = measure.gain_mv_per_fc(values["inject_high0"], pedestal[0], injected_high)
    return {
        "cinj_tt_ff": cinj * 1e15,
        "injected_column": column,
        "injected_electrons": injected,
        "sensor_gain_mv_per_fc": sensor_gain,
        "injection_gain_mv_per_fc": injection_gain,
        "gain_mismatch_pct": measure.gain_mismatch_pct(injection_gain, sensor_gain),
        "gain_mismatch_3000_pct": measure.gain_mismatch_pct(injection_high, sensor_high),
    }


ROOT = Path(__file__).resolve().parents[1]
NOISE_PIXELS = {"reset": "xreset_pixel", "acquisition": "xacq_pixel"}


def _without(vectors, block, pixel, owners):
    """Total output noise density less the generators of one pixel block."""
    total = vectors["onoise_spectrum"] ** 2
    chosen, part = measure.device_contributions(
        vectors, lambda name: measure.generator_block(name, pixel, owners) == block)
    rest = total - part
    if (rest < -1e-6 * total).any():
        raise measure.MeasureError(f"the generators of the {block} exceed the total")
    return chosen, rest.clip(min=0)


def noise_owners(folder):
    """Blocks of the elements of the pixel that the run's deck instantiates, as the run simulated it."""
    cells = set()
    for line in measure.spice_lines(folder / "run.sp"):
        tokens = line.split()
        if tokens[0] in NOISE_PIXELS.values():
            cells.add([token for token in tokens if "=" not in token][-1])
    if len(cells) != 1:
        raise measure.MeasureError(f"{folder / 'run.sp'}: the noise pixels are not one cell: {sorted(cells)}")
    cell = cells.pop()
    netlist = folder / "cells.spice" if cell == "pixel_core" else ROOT / "spice" / f"{cell}.spice"
    return measure.pixel_device_owners(netlist, cell)


def noise(folder, owners=None, t_acq=None, i_leak=None):
    """ENC terms of a noise run, at its own acquisition time and leakage or at others given here."""
    values = measure.read_values(folder / "run.log", ["cf_eff", "c_hold", "t_acq", "i_leak"])
    values["t_acq"] = values["t_acq"] if t_acq is None else t_acq
    values["i_leak"] = values["i_leak"] if i_leak is None else i_leak
    if "SIGNOFF_TEMP" not in os.environ:
        raise measure.MeasureError("SIGNOFF_TEMP is not set")
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    cf = values["cf_eff"]
    reset = measure.read_columns(folder / "noise_reset.txt")
    acquisition = measure.read_columns(folder / "noise_acq.txt")
    owners = owners if owners is not None else noise_owners(folder)

    # The charge frozen on IN comes from the reset network and the bias lines behind it. The preamplifier's own
    # noise in reset is not frozen: after turn-off it reappears as the gated series term of the acquisition.
    preamp, frozen = _without(reset, "preamp", NOISE_PIXELS["reset"], owners)
    pair, series = _without(acquisition, "reset", NOISE_PIXELS["acquisition"], owners)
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


# A pixel whose OUT sits this far from VREF has lost the operating point that its loop gain is taken at.
STABILITY_OUT_OFFSET = 0.1  # V


def stability(folder):
    loops = {"acq": "acq", "out": "reset_out", "mir": "reset_mirror"}
    levels = measure.read_values(folder / "run.log", [f"out_{loop}" for loop in loops] + ["vref"])
    for loop in loops:
        offset = levels[f"out_{loop}"] - levels["vref"]
        if abs(offset) > STABILITY_OUT_OFFSET:
            raise measure.MeasureError(f"OUT of the {loop} pixel is {offset:+.3f} V from VREF at its operating point")

    figures = {}
    margins = {}
    for loop, name in loops.items():
        frequency, gain = loopgain.read_loop(folder / f"stability_{loop}_v.txt", folder / f"stability_{loop}_i.txt")
        try:
            margin, crossover = loopgain.phase_margin(frequency, gain)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name} loop: {error}") from None
        figures[f"pm_{name}_deg"] = margin
        figures[f"f_{name}_mhz"] = crossover / 1e6
        reserve = loopgain.gain_margin(frequency, gain)
        if reserve is not None:
            figures[f"gm_{name}_db"] = reserve[0]
        if name != "acq":
            margins[name] = margin
    figures["pm_reset_deg"] = loopgain.lowest(margins)[1]
    return figures


BENCHES = {
    "channel": channel,
    "gain": gain,
    "linearity": linearity,
    "recovery": recovery,
    "large_hit": large_hit,
    "injection": injection,
    "noise": noise,
    "stability": stability,
    "startup": startup,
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
