* Issapix recovery: pedestals of all four pixels before and after hits of 3000, 30,000 and 100,000 e- in pixel 0

.include spice/sequencer_cosim.spice
.include spice/pixel_core.spice
.include spice/bias_wires.spice
.include spice/channel.spice
.include benches/tester.spice

* FRAMES
* Frame 0 reads unwritten holds. Frames 1, 3, 5, 7 and 8 have no hit, and pixel 0 gets 3000 e- in frame 2,
* 30,000 e- in frame 4 and 100,000 e- in frame 6. The soft reset slews at 10 nA and needs two frames to clear
* 100,000 e-, so frame 8 is read for the hit pixel. COL_SEL is 1 in cycles 20 to 29 and 0 in cycles 0 to 9,
* so the hit column is read during the next frame's reset, while the other columns precharge the bus.
.param t0=300n frame=3u cycle=100n

Vsupply vdd 0 {vdd}
xtester clk rst_n 0 tester
xmode test_mode 0 tester_level before=0 after=0 t_step=1u
xsel0 col_sel0 0 tester_pulse t_first={t0+20*cycle-50n} width=1u period={frame}
xsel1 col_sel1 0 tester_level before=0 after=0 t_step=1u
xvtp vtp 0 tester_level before=0 after=0 t_step=1u

xsensor0 sensor0 0 sensor electrons=3000 t_hit={t0+2*frame+13*cycle}
xoverload sensor0 0 hit electrons=30000 t_hit={t0+4*frame+13*cycle}
xlarge sensor0 0 hit electrons=100000 t_hit={t0+6*frame+13*cycle}
xsensor1 sensor1 0 sensor electrons=0 t_hit=1
xsensor2 sensor2 0 sensor electrons=0 t_hit=1
xsensor3 sensor3 0 sensor electrons=0 t_hit=1

xchannel vdd 0 clk rst_n test_mode col_sel0 col_sel1 vtp sensor0 sensor1 sensor2 sensor3 pad channel
Cload pad 0 10p

.option method=gear
.save v(xchannel.rst) v(xchannel.out0)
.save v(xchannel.hold0) v(xchannel.hold1) v(xchannel.hold2) v(xchannel.hold3)
.save v(xchannel.vg)

.control
set num_threads=1
tran 1n 26.4u

* held pedestals after the sample of frames 1, 3, 5 and 7
foreach column 0 1 2 3
  meas tran ped_before{$column} find v(xchannel.hold{$column}) at=5.35u
  meas tran ped_after{$column} find v(xchannel.hold{$column}) at=11.35u
  meas tran ped_overload{$column} find v(xchannel.hold{$column}) at=17.35u
  meas tran ped_large{$column} find v(xchannel.hold{$column}) at=23.35u
end
meas tran ped_large_next0 find v(xchannel.hold0) at=26.35u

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
