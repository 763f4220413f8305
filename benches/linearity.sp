* Issapix linearity at the pad: one pixel, the column mux and the pad buffer, 0 to 3000 e- in seven frames

.include spice/sequencer_cosim.spice
.include spice/pixel_core.spice
.include benches/single_pixel.spice
.include benches/tester.spice

* FRAMES
* Frame 0 reads an unwritten hold, frames 1 to 7 carry 0 to 3000 e- in steps of 500.
* COL_SEL stays 0, so column 0 is connected from cycle 21 to cycle 9 of the next frame.
.param t0=300n frame=3u cycle=100n

Vsupply vdd 0 {vdd}
xtester clk rst_n 0 tester
xmode test_mode 0 tester_level before=0 after=0 t_step=1u
xsel0 col_sel0 0 tester_level before=0 after=0 t_step=1u
xsel1 col_sel1 0 tester_level before=0 after=0 t_step=1u
xvtp vtp 0 tester_level before=0 after=0 t_step=1u
xsensor in 0 sensor electrons=0 t_hit=1
xhit2 in 0 hit electrons=500 t_hit={t0+2*frame+13*cycle}
xhit3 in 0 hit electrons=1000 t_hit={t0+3*frame+13*cycle}
xhit4 in 0 hit electrons=1500 t_hit={t0+4*frame+13*cycle}
xhit5 in 0 hit electrons=2000 t_hit={t0+5*frame+13*cycle}
xhit6 in 0 hit electrons=2500 t_hit={t0+6*frame+13*cycle}
xhit7 in 0 hit electrons=3000 t_hit={t0+7*frame+13*cycle}

xreadout vdd 0 clk rst_n test_mode col_sel0 col_sel1 vtp in pad single_pixel
Cload pad 0 10p

.option method=gear
.save v(pad)

.control
set num_threads=1
tran 1n 24.3u
foreach step 0 1 2 3 4 5 6
  let read = 300n + ($step + 1)*3u + 2.95u
  meas tran step{$step} find v(pad) at=$&read
  let charge = $step*500
  echo "electrons$step = $&charge"
end
.endc
.end
