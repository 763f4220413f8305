* Issapix recovery: pedestals of all four pixels before and after a 3000 e- and a 30,000 e- hit in pixel 0

.include benches/recovery_fixture.spice

* FRAMES
* Frame 0 reads unwritten holds. Frames 1, 3 and 5 have no hit, and pixel 0 gets 3000 e- in frame 2 and
* 30,000 e- in frame 4.
xsensor0 sensor0 0 sensor electrons=3000 t_hit={t0+2*frame+13*cycle}
xoverload sensor0 0 hit electrons=30000 t_hit={t0+4*frame+13*cycle}

.save v(xchannel.rst) v(xchannel.out0) v(xchannel.vg)

.control
set num_threads=1
tran 1n 17.4u

* held pedestals after the sample of frames 1, 3 and 5
foreach column 0 1 2 3
  meas tran ped_before{$column} find v(xchannel.hold{$column}) at=5.35u
  meas tran ped_after{$column} find v(xchannel.hold{$column}) at=11.35u
  meas tran ped_overload{$column} find v(xchannel.hold{$column}) at=17.35u
end

* VG through the four presets of frame 3
meas tran vg_start find v(xchannel.vg) at=9.3u
meas tran vg_end find v(xchannel.vg) at=12.3u
meas tran vg_high max v(xchannel.vg) from=9.3u to=12.3u
meas tran vg_low min v(xchannel.vg) from=9.3u to=12.3u
let vg_bump_mv = (vg_high - vg_low)*1e3
let vg_residue_mv = abs(vg_end - vg_start)*1e3
echo "vg_bump_mv = $&vg_bump_mv"
echo "vg_residue_mv = $&vg_residue_mv"

* reset of frame 3, after the 3000 e- hit
meas tran t_rst_rise when v(xchannel.rst)=0.9 rise=1 td=9.2u
meas tran t_rst_fall when v(xchannel.rst)=0.9 fall=1 td=9.4u
set wr_vecnames
set wr_singlescale
let out0 = v(xchannel.out0)
wrdata reset_out.txt out0
.endc
.end
