* Issapix stability: loop gain of the preamplifier in acquisition and in reset, by double injection

.include build/netlist/preamp.spice
.include build/netlist/soft_reset.spice
.include build/netlist/sample_hold.spice
.include build/netlist/inject.spice
.include build/netlist/bias.spice
.include build/netlist/col_mux.spice
.include spice/pixel_wired.spice

* Scale of the estimated wire loads on the soft reset's Z and MIR
.param zmir_load=1

* PIXEL WITH ITS LOOPS OPEN
* The pixel of spice/pixel_wired.spice with three nets split where pixel_core joins them: the preamp's OUT,
* Cf's plate FB and the soft reset's OUT port (GATE). The wire loads are those of spice/pixel_wired.spice,
* with the Cf wire on the plate side so that it opens with Cf.
.subckt stability_pixel IN OUT FB GATE HOLD VTP TP_HI RST PRESET SAMPLE VBN VCASN VCASP VBRST VREF VZ VG VDD VSS
xpreamp IN OUT VBN VCASN VCASP VDD VSS FB preamp
xreset IN GATE VREF VBRST VZ VG RST PRESET VDD VSS soft_reset
xsample OUT HOLD SAMPLE VDD VSS sample_hold
xinject IN VTP TP_HI VDD VSS inject

xloads IN FB OUT xpreamp.NP xpreamp.NN xreset.Z xreset.T xreset.TMID xreset.MIR xreset.GA
+ xreset.PRESETB xsample.SAMPLEB xinject.PLATE xinject.TP_LO VSS pixel_loads zmir_load={zmir_load}
.ends stability_pixel

Vsupply vdd 0 {vdd}
xbias vbn vcasn vcasp vbrst vref vpre vz vg vbsf vdd 0 bias

* STATIC LOGIC
Vhigh high_source 0 {vdd}
Rrst high_source rst 1k
Rsample_on high_source sample_on 1k
Rprech high_source prech 1k
Vlow low_source 0 0
Rpreset low_source preset 1k
Rsample_off low_source sample_off 1k
Rtphi low_source tp_hi 1k
Rvtp low_source vtp 1k
Rcol_en low_source col_en 1k

* ACQUISITION
* The Cf loop is opened between the preamp's OUT and the plate, which also carries the soft reset's gate select.
* The pixel sits in its acquisition state, with the soft reset off. IN has no DC path there, so a servo far
* below the band (a 1 uS transconductance behind a 1e6 s low-pass) sets OUT to VREF at the operating point and
* adds under 1e-5 to the loop gain at 1 kHz.
Rrst_acq low_source rst_acq 1k
Eservo servo_error 0 out_acq vref 1
Rservo servo_error servo_slow 1meg
Cservo servo_slow 0 1
Gservo 0 in_acq servo_slow 0 1u
Cdet_acq in_acq 0 5.5f
Ileak_acq in_acq 0 10p
xacq in_acq out_acq load_acq load_acq hold_acq vtp tp_hi rst_acq preset sample_on vbn vcasn vcasp vbrst vref vz vg
+ vdd 0 stability_pixel
xmux_acq hold_acq 0 0 0 bus_acq col_en col_en col_en col_en prech vpre vdd 0 col_mux
Vinj_acq load_acq out_acq dc 0 ac 0
Iinj_acq 0 out_acq dc 0 ac 0

* RESET, OPENED AT OUT
Cdet_out in_out 0 5.5f
Ileak_out in_out 0 10p
xout in_out out_out load_out load_out hold_out vtp tp_hi rst preset sample_off vbn vcasn vcasp vbrst vref vz vg
+ vdd 0 stability_pixel
xmux_out hold_out 0 0 0 bus_out col_en col_en col_en col_en prech vpre vdd 0 col_mux
Vinj_out load_out out_out dc 0 ac 0
Iinj_out 0 out_out dc 0 ac 0

* RESET, OPENED AT MA'S GATE SELECT
* Cf stays closed on OUT. Only the soft reset's OUT port is split, so this opens the soft-reset path alone.
Cdet_mir in_mir 0 5.5f
Ileak_mir in_mir 0 10p
xmir in_mir out_mir out_mir load_mir hold_mir vtp tp_hi rst preset sample_off vbn vcasn vcasp vbrst vref vz vg
+ vdd 0 stability_pixel
xmux_mir hold_mir 0 0 0 bus_mir col_en col_en col_en col_en prech vpre vdd 0 col_mux
Vinj_mir load_mir out_mir dc 0 ac 0
Iinj_mir 0 out_mir dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* OPERATING POINT
op
echo "in_acq = $&v(in_acq)"
echo "out_acq = $&v(out_acq)"
echo "in_out = $&v(in_out)"
echo "out_out = $&v(out_out)"
echo "in_mir = $&v(in_mir)"
echo "out_mir = $&v(out_mir)"
echo "vref = $&v(vref)"

* LOOP GAINS
* Each loop takes a voltage run and a current run, with every other injection off. i_load is the current from
* the driver side into the load side, which is minus the current that ngspice gives for the injection source.
foreach loop acq out mir
  alter vinj_$loop acmag=1
  ac dec 40 1k 10g
  let v_driver = v(out_$loop)
  let v_load = v(load_$loop)
  let v_driver_re = real(v_driver)
  let v_driver_im = imag(v_driver)
  let v_load_re = real(v_load)
  let v_load_im = imag(v_load)
  wrdata stability_{$loop}_v.txt v_driver_re v_driver_im v_load_re v_load_im
  alter vinj_$loop acmag=0

  alter iinj_$loop acmag=1
  ac dec 40 1k 10g
  let i_load = -i(vinj_$loop)
  let i_load_re = real(i_load)
  let i_load_im = imag(i_load)
  wrdata stability_{$loop}_i.txt i_load_re i_load_im
  alter iinj_$loop acmag=0
end
.endc
.end
