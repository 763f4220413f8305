* Channel, tester and quiet pixels 1 to 3 of the recovery benches; each bench adds pixel 0's hits

.include spice/sequencer_cosim.spice
.include spice/pixel_core.spice
.include spice/bias_wires.spice
.include spice/channel.spice
.include benches/tester.spice

* COL_SEL is 1 in cycles 20 to 29 and 0 in cycles 0 to 9, so the hit column is read during the next frame's
* reset, while the other columns precharge the bus.
.param t0=300n frame=3u cycle=100n

Vsupply vdd 0 {vdd}
xtester clk rst_n 0 tester
xmode test_mode 0 tester_level before=0 after=0 t_step=1u
xsel0 col_sel0 0 tester_pulse t_first={t0+20*cycle-50n} width=1u period={frame}
xsel1 col_sel1 0 tester_level before=0 after=0 t_step=1u
xvtp vtp 0 tester_level before=0 after=0 t_step=1u

xsensor1 sensor1 0 sensor electrons=0 t_hit=1
xsensor2 sensor2 0 sensor electrons=0 t_hit=1
xsensor3 sensor3 0 sensor electrons=0 t_hit=1

xchannel vdd 0 clk rst_n test_mode col_sel0 col_sel1 vtp sensor0 sensor1 sensor2 sensor3 pad channel
Cload pad 0 10p

.option method=gear
.save v(xchannel.hold0) v(xchannel.hold1) v(xchannel.hold2) v(xchannel.hold3)
