* Analyses behind the model, after the operating point and the device queries
.control
set wr_vecnames
set wr_singlescale
* The noise input must carry an AC magnitude, or ngspice runs no noise analysis.
alter @vin_g[acmag] = 1
noise v(sense_g) vin_g dec 20 1000 1e+08 1
* The spectrum is the first noise plot, because this is the deck's first noise analysis.
setplot noise1
let input_density = inoise_spectrum
wrdata input_noise.txt input_density
alter @vin_g[acmag] = 0
* One port is driven at a time, because the pixels share the bias lines. At 100 kHz every port admittance
* is quasi-static.
alter @vin_g[acmag] = 1
ac lin 1 100000 100000
let gm_port = -real(i(vout_g))
let c_in_port = -imag(i(vin_g))/(2*pi*100000)
echo "gm_port = $&gm_port"
echo "c_in_port = $&c_in_port"
alter @vin_g[acmag] = 0
alter @vout_o[acmag] = 1
ac lin 1 100000 100000
let g_out_port = -real(i(vout_o))
let c_out_port = -imag(i(vout_o))/(2*pi*100000)
let cf_port = imag(i(vin_o))/(2*pi*100000)
echo "g_out_port = $&g_out_port"
echo "c_out_port = $&c_out_port"
echo "cf_port = $&cf_port"
alter @vout_o[acmag] = 0
alter @vhold_h[acmag] = 1
ac lin 1 100000 100000
let c_hold_port = -imag(i(vhold_h))/(2*pi*100000)
echo "c_hold_port = $&c_hold_port"
alter @vhold_h[acmag] = 0
alter @vhold_m[acmag] = 1
ac lin 1 100000 100000
let c_read_port = -imag(i(vhold_m))/(2*pi*100000)
echo "c_read_port = $&c_read_port"
alter @vhold_m[acmag] = 0
dc vhold_sweep -0.3 1 0.025
let bus_level = v(hold_m)
let pad_level = v(pad)
wrdata pad_transfer.txt bus_level pad_level
dc vout_sweep 0 1 0.025
let out_level = v(out_o)
let out_current = -i(vout_o)
wrdata out_sweep.txt out_level out_current
* Against the 1 F copies the solver loses the held levels to rounding (OUT of the driven pixels reads 0.875
* instead of 0.876 V), and at ss the transient then crawls. The step pixel needs no held levels, so the copies
* are shrunk to 1 pF for it.
alter cin_copy = 1p
alter cout_copy = 1p
tran 1n 2.2u
meas tran out_before find v(out_s) at=0.99u
meas tran out_after find v(out_s) at=1.05u
meas tran out_sampled find v(out_s) at=1.99u
meas tran hold_after find v(hold_s) at=2.05u
let reset_step = out_after - out_before
let sample_step = hold_after - out_sampled
echo "reset_step = $&reset_step"
echo "sample_step = $&sample_step"
.endc
