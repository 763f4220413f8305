import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import post  # noqa: E402

from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# LOG READING

def test_reads_meas_and_echo_lines():
    values = measure.read_values(CASES / "measure_log.txt", ["vhold", "pad_hit", "tiny"])
    assert values == {"vhold": 0.9785, "pad_hit": 0.3912, "tiny": 1.5e-12}


def test_missing_value_fails():
    with pytest.raises(MeasureError, match="not printed: absent"):
        measure.read_values(CASES / "measure_log.txt", ["vhold", "absent"])


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_values(CASES / "measure_log.txt", ["broken"])


def test_conflicting_repeat_fails():
    with pytest.raises(MeasureError, match="twice"):
        measure.read_values(CASES / "measure_log.txt", ["twice"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such log"):
        measure.read_values(tmp_path / "run.log", ["vhold"])


def test_reads_wrdata_columns():
    columns = measure.read_columns(CASES / "wrdata_noise.txt")
    assert list(columns) == ["frequency", "onoise_spectrum", "onoise.m.xpixel.xreset.xma.msky130_fd_pr__nfet_01v8"]
    assert columns["frequency"][-1] == pytest.approx(1e9)


def test_conflicting_wrdata_columns_fail(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("frequency frequency onoise_spectrum\n1 1 2\n3 4 5\n")
    with pytest.raises(MeasureError, match="two different columns"):
        measure.read_columns(path)


def test_short_wrdata_row_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("frequency onoise_spectrum\n1 2\n3\n")
    with pytest.raises(MeasureError, match="fields"):
        measure.read_columns(path)


# GAIN AND WORST CASES

def test_gain_of_known_step():
    # 600 e- is 96.13 aC, so 16.0 mV is 166.4 mV/fC
    assert measure.gain_mv_per_fc(0.4160, 0.4000, 600) == pytest.approx(166.44, rel=1e-3)


def test_gain_sign_follows_the_step():
    assert measure.gain_mv_per_fc(0.4000, 0.4160, 600) < 0


def test_min_signal_of_a_rising_staircase():
    pedestal = [0.40, 0.40, 0.40, 0.40]
    # signals 16, 30, 47 and 61 mV: the first column and steps of 14, 17 and 14 mV
    assert measure.min_signal_mv([0.416, 0.430, 0.447, 0.461], pedestal) == pytest.approx(14.0)


def test_min_signal_picks_smallest_in_either_order():
    pedestal = [0.40, 0.40, 0.40, 0.40]
    assert measure.min_signal_mv([0.412, 0.428, 0.444, 0.460], pedestal) == pytest.approx(12.0)
    assert measure.min_signal_mv([0.416, 0.432, 0.448, 0.460], pedestal) == pytest.approx(12.0)


def test_min_signal_fails_crossed_columns():
    pedestal = [0.40, 0.40, 0.40, 0.40]
    # pixels 1 and 2 swapped on their way to the mux
    assert measure.min_signal_mv([0.416, 0.448, 0.432, 0.464], pedestal) == pytest.approx(-16.0)


def test_min_signal_fails_a_repeated_column():
    pedestal = [0.40, 0.40, 0.40, 0.40]
    assert measure.min_signal_mv([0.416, 0.416, 0.416, 0.416], pedestal) == pytest.approx(0.0, abs=1e-9)


def test_min_signal_needs_matching_columns():
    with pytest.raises(MeasureError):
        measure.min_signal_mv([0.41, 0.42], [0.40])


def test_settle_error_picks_largest_in_either_order():
    assert measure.settle_error_mv([0.4105, 0.4003], [0.4100, 0.4000]) == pytest.approx(0.5)
    assert measure.settle_error_mv([0.4003, 0.4095], [0.4000, 0.4100]) == pytest.approx(0.5)


def test_pedestal_shift_counts_both_signs():
    assert measure.pedestal_shift_mv([0.9, 0.9], [0.903, 0.896]) == pytest.approx(4.0)
    assert measure.pedestal_shift_mv([0.9, 0.9], [0.896, 0.903]) == pytest.approx(4.0)


def test_inl_of_a_straight_line_is_zero():
    charges = [0, 500, 1000, 1500, 2000, 2500, 3000]
    levels = [0.4 + 2.7e-5 * q for q in charges]
    assert measure.inl_pct(charges, levels) == pytest.approx(0, abs=1e-9)


def test_inl_of_a_known_bow():
    # one point 1 mV high on a 100 mV swing: residuals of a least-squares line, computed by hand
    charges = [0, 1000, 2000]
    levels = [0.0, 0.051, 0.1]
    # fit: slope 5e-5, offset 1/3 mV, residuals -1/3, +2/3, -1/3 mV; swing 100 mV
    assert measure.inl_pct(charges, levels) == pytest.approx(2 / 3, rel=1e-6)


def test_inl_refuses_falling_output():
    with pytest.raises(MeasureError, match="does not rise"):
        measure.inl_pct([0, 1000, 2000], [0.1, 0.05, 0.0])


def test_inl_refuses_unsorted_charges():
    with pytest.raises(MeasureError, match="rise"):
        measure.inl_pct([0, 2000, 1000], [0.0, 0.1, 0.05])


def test_injected_column_in_either_order():
    assert measure.injected_column([0.001, 0.016, -0.002, 0.0]) == 1
    assert measure.injected_column([0.0, -0.002, 0.001, 0.016]) == 3


def test_injected_column_refuses_a_tie():
    with pytest.raises(MeasureError, match="equally"):
        measure.injected_column([0.016, 0.016, 0.0, 0.0])


def test_gain_mismatch_is_absolute():
    assert measure.gain_mismatch_pct(150, 160) == pytest.approx(6.25)
    assert measure.gain_mismatch_pct(170, 160) == pytest.approx(6.25)


def test_settling_time_of_an_exponential():
    # 100 mV step decaying with tau = 40 ns is within 1 mV after tau * ln(100) = 184.2 ns
    time = np.linspace(0, 1e-6, 20001)
    level = 0.9 + 0.1 * np.exp(-time / 40e-9)
    assert measure.settling_time(time, level, 0.0, 1e-6, 1e-3) == pytest.approx(184.2e-9, rel=2e-3)


def test_settling_time_counts_from_the_start_edge():
    time = np.linspace(0, 1e-6, 20001)
    level = np.where(time < 300e-9, 0.95, 0.9 + 0.05 * np.exp(-(time - 300e-9) / 40e-9))
    # the waveform moves at 300 ns, so from a start at 100 ns it settles 200 ns later plus 40 ns * ln(50)
    assert measure.settling_time(time, level, 100e-9, 1e-6, 1e-3) == pytest.approx(200e-9 + 156.5e-9, rel=2e-3)


def test_settling_time_outside_the_waveform_fails():
    with pytest.raises(MeasureError, match="outside"):
        measure.settling_time([0, 1e-9, 2e-9], [0, 0, 0], 0, 5e-9, 1e-3)


def _startup_waveforms(time):
    # a line settling with tau = 2 us and a current with tau = 1 us
    line = 0.9 - 0.5 * np.exp(-time / 2e-6)
    current = 1e-6 * (1 - np.exp(-time / 1e-6))
    return line, current


def test_settling_times_of_known_exponentials():
    time = np.linspace(0, 60e-6, 60001)
    line, current = _startup_waveforms(time)
    times = measure.settling_times(
        time, {"vg": line, "load": current}, 0.0, 60e-6, 10e-6, absolute={"vg": 10e-3}, relative={"load": 0.1}
    )
    # 0.5 V to 10 mV is tau * ln(50), and 10 % of the final current is tau * ln(10)
    assert times["vg"] == pytest.approx(2e-6 * math.log(50), rel=1e-3)
    assert times["load"] == pytest.approx(1e-6 * math.log(10), rel=1e-3)


def test_settling_times_of_a_falling_line():
    time = np.linspace(0, 60e-6, 60001)
    line = 1.0 + 0.8 * np.exp(-time / 3e-6)
    times = measure.settling_times(time, {"vg": line}, 0.0, 60e-6, 10e-6, absolute={"vg": 10e-3})
    assert times["vg"] == pytest.approx(3e-6 * math.log(80), rel=1e-3)


def test_settling_times_fail_a_line_still_moving():
    time = np.linspace(0, 60e-6, 60001)
    line = 0.9 - 0.5 * np.exp(-time / 15e-6)
    with pytest.raises(MeasureError, match="still moves"):
        measure.settling_times(time, {"vg": line}, 0.0, 60e-6, 10e-6, absolute={"vg": 10e-3})


def test_settling_times_need_one_tolerance_each():
    time = np.linspace(0, 60e-6, 601)
    line, current = _startup_waveforms(time)
    with pytest.raises(MeasureError, match="exactly one"):
        measure.settling_times(time, {"vg": line, "load": current}, 0.0, 60e-6, 10e-6, absolute={"vg": 10e-3})
    with pytest.raises(MeasureError, match="exactly one"):
        measure.settling_times(time, {"vg": line}, 0.0, 60e-6, 10e-6, absolute={"vg": 10e-3}, relative={"vg": 0.1})


def _write_startup(folder, slow):
    time = np.linspace(0, 60e-6, 6001)
    names = post.BIAS_LINES + post.PROBE_CURRENTS
    columns = [time]
    for name in names:
        tau = 4e-6 if name == slow else 1e-6
        if name in post.PROBE_CURRENTS:
            columns.append(2e-6 * (1 - np.exp(-time / tau)))
        else:
            columns.append(0.9 - 0.5 * np.exp(-time / tau))
    header = " ".join(["time"] + names)
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in np.array(columns).T)
    (folder / "startup.txt").write_text(header + "\n" + rows + "\n")


def test_startup_post_takes_the_latest_line(tmp_path):
    for slow, other in (("vg", "vbn"), ("vbn", "vg")):
        _write_startup(tmp_path, slow)
        figures = post.startup(tmp_path)
        assert figures["time_us"] == pytest.approx(4 * math.log(50), rel=2e-3)
        assert figures[f"{slow}_us"] == pytest.approx(4 * math.log(50), rel=2e-3)
        assert figures[f"{other}_us"] == pytest.approx(math.log(50), rel=2e-3)


def test_startup_post_takes_a_slow_current(tmp_path):
    _write_startup(tmp_path, "tail")
    figures = post.startup(tmp_path)
    assert figures["time_us"] == pytest.approx(4 * math.log(10), rel=2e-3)


def test_startup_post_needs_every_line(tmp_path):
    _write_startup(tmp_path, "vg")
    path = tmp_path / "startup.txt"
    path.write_text(path.read_text().replace(" vz ", " vx ", 1))
    with pytest.raises(MeasureError, match="lacks vz"):
        post.startup(tmp_path)


def test_startup_post_needs_its_data_file(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        post.startup(tmp_path)


# NOISE

def test_gate_weight_is_half_at_its_corner():
    assert measure.gate_weight(0.5e6, 1e-6) == pytest.approx(0.5)
    assert measure.gate_weight(5e6, 1e-6) == pytest.approx(100 / 101)


def test_k_acq_adds_the_integration_pole():
    tau = 80e-9
    corner = 1 / (2 * math.pi * tau)
    assert measure.k_acq_squared(corner, 1e-6, tau) == pytest.approx(0.5 * measure.gate_weight(corner, 1e-6))


def test_enc_gated_of_white_noise_matches_closed_form():
    # integral of S (2ft)^2 / (1 + (2ft)^2) from 0 to F is S (F - atan(2tF) / (2t))
    density, t_acq, top, cf = 1e-14, 1e-6, 1e8, 5.6e-15
    frequency = np.logspace(0, 8, 4001)
    exact = math.sqrt(density * (top - math.atan(2 * t_acq * top) / (2 * t_acq))) * cf / measure.ELECTRON
    assert measure.enc_gated(frequency, np.full(frequency.size, density), cf, t_acq) == pytest.approx(exact, rel=1e-3)


def test_enc_frozen_of_a_lorentzian_is_kt_over_c():
    # S0 / (1 + (f/fc)^2) integrates to S0 fc pi / 2; choose it to give 2nkT/C on 5.6 fF (about 48 e-)
    cf, fc = 5.6e-15, 4e6
    variance = 2 * 1.3 * measure.BOLTZMANN * 300.15 / cf
    frequency = np.logspace(0, 13, 20001)
    density = variance / (fc * math.pi / 2) / (1 + (frequency / fc) ** 2)
    enc = measure.enc_frozen(frequency, density, cf)
    assert enc == pytest.approx(math.sqrt(variance) * cf / measure.ELECTRON, rel=1e-3)
    assert 45 < enc < 52


def test_enc_leakage_of_10_pa_for_1_us():
    assert measure.enc_leakage(10e-12, 1e-6) == pytest.approx(7.9, abs=0.05)


def test_enc_hold_of_half_a_picofarad():
    assert measure.enc_hold(0.5e-12, 27, 5.6e-15) == pytest.approx(3.19, abs=0.02)


def test_feedback_capacitance_from_transimpedance():
    cf = 5.6e-15
    assert measure.feedback_capacitance(2e5, 1 / (2 * math.pi * 2e5 * cf)) == pytest.approx(cf)


def test_negative_density_fails():
    with pytest.raises(MeasureError, match="negative"):
        measure.integrate([1, 2, 3], [1, -1, 1])


def test_device_contributions_skip_components():
    vectors = measure.read_columns(CASES / "wrdata_contributions.txt")
    chosen, squared = measure.device_contributions(vectors, ".xreset.")
    assert chosen == ["onoise.m.xpixel.xreset.xma.msky130_fd_pr__nfet_01v8"]
    assert squared[0] == pytest.approx(4e-14)


def test_device_contributions_need_a_match():
    vectors = measure.read_columns(CASES / "wrdata_contributions.txt")
    with pytest.raises(MeasureError, match="no noise generator"):
        measure.device_contributions(vectors, ".xnothere.")


# POST SCRIPTS ON SAMPLE LOGS

def test_channel_post_on_a_sample_log():
    figures = post.channel(CASES / "channel")
    # signals 16.0, 31.2, 46.8 and 61.6 mV: steps of 15.2, 15.6 and 14.8 mV
    assert figures["min_signal_mv"] == pytest.approx(14.8)
    assert figures["settle_error_mv"] == pytest.approx(0.8)
    # 16.0 mV for 600 e- (96.13 aC) and 61.6 mV for 2400 e-
    assert figures["gain_mv_per_fc"] == pytest.approx(160.2, rel=1e-3)


def test_channel_post_needs_rising_charges(tmp_path):
    log = (CASES / "channel" / "run.log").read_text().replace("electrons2 = 1800", "electrons2 = 600")
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(MeasureError, match="rise"):
        post.channel(tmp_path)


def test_injection_post_on_a_sample_log():
    figures = post.injection(CASES / "injection", mim_parameters=(2e-15, 0.15))
    assert figures["cinj_tt_ff"] == pytest.approx(2.645)
    assert figures["injected_column"] == 2
    injected = 2.645e-15 * 0.036275 / measure.ELECTRON
    assert figures["injected_electrons"] == pytest.approx(injected)
    # 15 mV injected against 16 mV from 600 e-
    assert figures["gain_mismatch_pct"] == pytest.approx(abs(15.0 / 16.0 * 600 / injected - 1) * 100, rel=1e-6)
    # 78 mV injected in column 0 against 80 mV from 3000 e- in column 3
    injected_high = 2.645e-15 * 0.18137 / measure.ELECTRON
    assert figures["gain_mismatch_3000_pct"] == pytest.approx(abs(78.0 / 80.0 * 3000 / injected_high - 1) * 100,
                                                             rel=1e-6)


def test_injection_post_needs_the_netlist(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "injection" / "run.log").read_text())
    with pytest.raises(MeasureError, match="no such netlist"):
        post.injection(tmp_path, mim_parameters=(2e-15, 0.15))


# NETLISTS

def test_spice_numbers_with_scale():
    assert measure.spice_number("0.5fF") == pytest.approx(5e-16)
    assert measure.spice_number("2e-15") == pytest.approx(2e-15)
    assert measure.spice_number("1meg") == pytest.approx(1e6)
    assert measure.spice_number("1m") == pytest.approx(1e-3)
    with pytest.raises(MeasureError):
        measure.spice_number("one")


def test_mim_parameters_of_the_kit_file():
    area_density, edge = measure.mim_parameters(CASES / "mim_parameters.spice")
    assert area_density == pytest.approx(2e-15)
    assert edge == pytest.approx(0.15)


def test_mim_parameters_must_be_present(tmp_path):
    (tmp_path / "parameters.spice").write_text(".param sw_cap_mim_ca = {2e-15}\n")
    with pytest.raises(MeasureError, match="sw_cap_mim_dw"):
        measure.mim_parameters(tmp_path / "parameters.spice")


def test_injection_capacitance_of_the_schematic():
    # 2 fF/um2 over (1 + 0.15 um)^2; Cf's MIM on FB is not the injection plate
    assert measure.injection_capacitance(CASES / "injection" / "cells.spice", 2e-15, 0.15) == pytest.approx(2.645e-15)


def test_injection_capacitance_adds_the_wiring_of_an_extraction():
    # plate 2.645 fF plus 0.08 and 0.02 fF between IN and the plate, in either order; OUT and VSS wiring left out
    value = measure.injection_capacitance(CASES / "extracted_pixel.spice", 2e-15, 0.15)
    assert value == pytest.approx(2.745e-15)


def test_injection_capacitance_needs_exactly_one_plate(tmp_path):
    netlist = (CASES / "extracted_pixel.spice").read_text()
    (tmp_path / "none.spice").write_text(netlist.replace("xinject_PLATE sky130", "xinject_TOP sky130"))
    with pytest.raises(MeasureError, match="0 MIMs"):
        measure.injection_capacitance(tmp_path / "none.spice", 2e-15, 0.15)
    twice = netlist.replace(".ends", "X9 IN xinject_PLATE sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n.ends")
    (tmp_path / "twice.spice").write_text(twice)
    with pytest.raises(MeasureError, match="2 MIMs"):
        measure.injection_capacitance(tmp_path / "twice.spice", 2e-15, 0.15)


def test_injection_capacitance_rejects_a_garbled_size(tmp_path):
    netlist = (CASES / "extracted_pixel.spice").read_text().replace("+ w=1", "+ w=wide")
    (tmp_path / "garbled.spice").write_text(netlist)
    with pytest.raises(MeasureError, match="not a SPICE number"):
        measure.injection_capacitance(tmp_path / "garbled.spice", 2e-15, 0.15)


def test_noise_post_splits_reset_and_acquisition(monkeypatch):
    # flat spectra with cf chosen so that 1 mV rms is 10 e-: frozen 1e-12 V2/Hz over 1 MHz is 10 e-, the gated
    # series term is 1e-12 V2/Hz times the mean gate weight (0.8 and 16/17) over 1 MHz
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    figures = post.noise(CASES / "noise")
    assert figures["enc_reset_e"] == pytest.approx(10.0, rel=1e-6)
    assert figures["enc_series_e"] == pytest.approx(math.sqrt(0.5 * (0.8 + 16 / 17) * 1e-6) * 1e4, rel=1e-6)
    assert figures["enc_leakage_e"] == pytest.approx(7.9003, rel=1e-4)
    assert figures["enc_hold_e"] == pytest.approx(0.9104, rel=1e-3)
    assert figures["enc_e"] == pytest.approx(15.821, rel=1e-3)


def test_noise_post_at_another_acquisition_and_leakage(monkeypatch):
    # the leakage term is sqrt(I t / q): 40 pA over 1 us is twice the 10 pA figure, 10 pA over 4 us as well
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    own = post.noise(CASES / "noise")
    leaky = post.noise(CASES / "noise", i_leak=40e-12)
    longer = post.noise(CASES / "noise", t_acq=4e-6)
    assert leaky["enc_leakage_e"] == pytest.approx(2 * own["enc_leakage_e"], rel=1e-9)
    assert leaky["enc_series_e"] == own["enc_series_e"]
    assert longer["enc_leakage_e"] == pytest.approx(2 * own["enc_leakage_e"], rel=1e-9)
    assert longer["enc_series_e"] > own["enc_series_e"]
    assert longer["enc_reset_e"] == own["enc_reset_e"]
    with pytest.raises(MeasureError):
        post.noise(CASES / "noise", i_leak=-1e-12)


def test_noise_post_needs_the_temperature(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        post.noise(CASES / "noise")


def _noise_copy(folder, run_deck=None):
    for name in ("run.log", "noise_reset.txt", "noise_acq.txt"):
        (folder / name).write_text((CASES / "noise" / name).read_text())
    (folder / "run.sp").write_text(run_deck or (CASES / "noise" / "run.sp").read_text())


def test_noise_post_needs_the_simulated_pixel(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    _noise_copy(tmp_path)
    with pytest.raises(MeasureError, match="no such netlist"):
        post.noise(tmp_path)


def test_noise_owners_of_the_wired_schematic_pixel(tmp_path):
    _noise_copy(tmp_path, (CASES / "noise" / "run.sp").read_text().replace("pixel_core", "pixel_wired"))
    owners = post.noise_owners(tmp_path)
    assert owners["xpreamp"] == "preamp" and owners["xreset"] == "reset"


def test_noise_owners_refuse_two_pixel_cells(tmp_path):
    _noise_copy(tmp_path, (CASES / "noise" / "run.sp").read_text().replace("+ pixel_core\n.end", "+ pixel_wired\n.end"))
    with pytest.raises(MeasureError, match="not one cell"):
        post.noise_owners(tmp_path)


def test_owners_of_a_schematic_pixel():
    owners = measure.pixel_device_owners(CASES / "noise" / "cells.spice", "pixel_core")
    assert owners == {"xpreamp": "preamp", "xreset": "reset", "xsample": None, "xinject": None}


def test_owners_of_an_extracted_pixel():
    owners = measure.pixel_device_owners(CASES / "extracted_owners.spice", "pixel_core")
    assert owners == {"x0": "preamp", "x1": "preamp", "x2": "reset", "x3": None}


def test_owners_need_the_subcircuit():
    with pytest.raises(MeasureError, match="no subcircuit pixel_wired"):
        measure.pixel_device_owners(CASES / "extracted_owners.spice", "pixel_wired")


def test_owners_refuse_a_device_on_both_blocks(tmp_path):
    netlist = (CASES / "extracted_owners.spice").read_text().replace("IN VREF xreset_Z", "xpreamp_NP VREF xreset_Z")
    (tmp_path / "both.spice").write_text(netlist)
    with pytest.raises(MeasureError, match="both"):
        measure.pixel_device_owners(tmp_path / "both.spice", "pixel_core")


def test_generator_block_follows_the_pixel_instance():
    owners = {"x2": "reset", "xpreamp": "preamp"}
    assert measure.generator_block("onoise.m.xacq_pixel.x2.msky130_fd_pr__nfet_01v8", "xacq_pixel", owners) == "reset"
    assert measure.generator_block("onoise.m.xacq_pixel.xpreamp.xm1.mpfet", "xacq_pixel", owners) == "preamp"
    # a bias device of the same local name is not the pixel's
    assert measure.generator_block("onoise.m.xbias.x2.msky130_fd_pr__nfet_01v8", "xacq_pixel", owners) is None
    assert measure.generator_block("onoise.m.xreset_pixel.x2.mnfet", "xacq_pixel", owners) is None


# RECOVERY

def _write_recovery(folder, large=(0.97, 0.97, 0.97, 0.97), large_next0=0.97, drop=None, replace=None):
    # OUT settles as a 40 ns exponential from a 50 mV step, then kicks 10 mV 2 ns before RST crosses its threshold
    time = np.linspace(0, 1.2e-6, 12001)
    level = 0.97 + 0.05 * np.exp(-time / 40e-9)
    level[time > 0.998e-6] += 0.01
    rows = "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, level))
    (folder / "reset_out.txt").write_text(" time out0\n" + rows + "\n")
    values = {f"ped_{kind}{column}": 0.97 for kind in ("before", "after", "overload") for column in range(4)}
    values.update({f"ped_large{column}": value for column, value in enumerate(large)})
    values.update({"ped_large_next0": large_next0, "t_rst_rise": 0, "t_rst_fall": 1e-6})
    lines = [f"{name} = {value}" for name, value in values.items() if name != drop]
    text = "\n".join(lines) + "\n"
    if replace:
        text = text.replace(*replace)
    (folder / "run.log").write_text(text)


def test_recovery_post_takes_the_final_level_before_the_edge(tmp_path):
    _write_recovery(tmp_path)
    # 40 ns * ln(50) = 156.5 ns
    assert post.recovery(tmp_path)["reset_settle_ns"] == pytest.approx(156.5, rel=2e-3)


def test_recovery_posts_of_the_large_hit(tmp_path):
    # pixel 0 is 650 mV low in the next frame and 0.3 mV high in the one after, pixel 2 is 1.5 mV low
    _write_recovery(tmp_path, large=(0.32, 0.9702, 0.9685, 0.9696), large_next0=0.9703)
    figures = post.large_hit(tmp_path)
    assert figures["neighbour_shift_mv"] == pytest.approx(1.5)
    assert figures["hit_pixel_shift_mv"] == pytest.approx(650.0)
    assert figures["hit_pixel_shift2_mv"] == pytest.approx(0.3)
    figures = post.recovery(tmp_path)
    assert figures["pedestal_shift_mv"] == pytest.approx(0.0)
    assert figures["overload_shift_mv"] == pytest.approx(0.0)


def test_large_hit_post_takes_the_worst_neighbour_in_either_order(tmp_path):
    for large, worst in (((0.97, 0.9712, 0.9692, 0.97), 1.2), ((0.97, 0.9688, 0.9709, 0.97), 1.2),
                         ((0.97, 0.97, 0.9705, 0.9691), 0.9), ((0.97, 0.9709, 0.97, 0.9695), 0.9)):
        _write_recovery(tmp_path, large=large)
        assert post.large_hit(tmp_path)["neighbour_shift_mv"] == pytest.approx(worst)


def test_large_hit_post_keeps_the_hit_pixel_out_of_the_neighbours(tmp_path):
    _write_recovery(tmp_path, large=(0.9704, 0.9701, 0.97, 0.97))
    figures = post.large_hit(tmp_path)
    assert figures["neighbour_shift_mv"] == pytest.approx(0.1)
    assert figures["hit_pixel_shift_mv"] == pytest.approx(0.4)


def test_large_hit_post_needs_every_pedestal(tmp_path):
    for name in ("ped_large3", "ped_large_next0"):
        _write_recovery(tmp_path, drop=name)
        with pytest.raises(MeasureError, match=f"not printed: {name}"):
            post.large_hit(tmp_path)


def test_large_hit_post_refuses_a_garbled_pedestal(tmp_path):
    _write_recovery(tmp_path, replace=("ped_large2 = 0.97", "ped_large2 = 0.97x"))
    with pytest.raises(MeasureError, match="ped_large2 is not a number"):
        post.large_hit(tmp_path)
