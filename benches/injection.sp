* Issapix injection: sensor pulses against test-pulse steps of the same nominal charge, at 600 and 3000 e-

.include spice/sequencer_cosim.spice
.include spice/pixel_core.spice
.include build/netlist/bias.spice
.include build/netlist/col_mux.spice
.include build/netlist/pad_buffer.spice
.include spice/bias_wires.spice
.include spice/channel.spice
.include benches/tester.spice

* CHARGE
* VTP is set for the nominal charge on a 1 x 1 um cap_mim_m3_1 at typical (2.645 fF). The post script takes the
* injected charge from Cinj at typical as the simulated pixel_core netlist draws it (the extracted MIM and its
* wiring), so this value only has to be close.
.param electrons=600 electrons_high=3000 cinj_nominal=2.645f
.param vtp_level={electrons*1.602176634e-19/cinj_nominal}
.param vtp_high_level={electrons_high*1.602176634e-19/cinj_nominal}

* FRAMES
* Frame 0 reads unwritten holds, frame 1 is the pedestal, frame 2 has 600 e- in every pixel, and frames 3 and 4
* are in test mode: TEST_MODE is sampled at cycle 0 and column frame mod 4 is injected, so column 3 gets 600 e-
* in frame 3 and column 0 gets 3000 e- in frame 4. VTP moves to the 3000 e- level in frame 4's reset, where the
* loop clears the step of every plate, and pixel 3 takes a 3000 e- sensor hit in frame 4.
.param t0=300n frame=3u cycle=100n

Vsupply vdd 0 {vdd}
xtester clk rst_n 0 tester
xmode test_mode 0 tester_level before=0 after={vdd} t_step={t0+3*frame-50n}
xsel0 col_sel0 0 tester_level before=0 after=0 t_step=1u
xsel1 col_sel1 0 tester_level before=0 after=0 t_step=1u
xvtp vtp 0 tester_level before={vtp_level} after={vtp_high_level} t_step={t0+4*frame+4*cycle}

xsensor0 sensor0 0 sensor electrons={electrons} t_hit={t0+2*frame+13*cycle}
xsensor1 sensor1 0 sensor electrons={electrons} t_hit={t0+2*frame+13*cycle}
xsensor2 sensor2 0 sensor electrons={electrons} t_hit={t0+2*frame+13*cycle}
xsensor3 sensor3 0 sensor electrons={electrons} t_hit={t0+2*frame+13*cycle}
xhigh3 sensor3 0 hit electrons={electrons_high} t_hit={t0+4*frame+13*cycle}

xchannel vdd 0 clk rst_n test_mode col_sel0 col_sel1 vtp sensor0 sensor1 sensor2 sensor3 pad channel
Cload pad 0 10p

.option method=gear
.save v(vtp) v(xchannel.hold0) v(xchannel.hold1) v(xchannel.hold2) v(xchannel.hold3)

.control
set num_threads=1
tran 1n 14.4u
echo "electrons = 600"
echo "electrons_high = 3000"
meas tran vtp_low find v(vtp) at=10u
meas tran vtp_high find v(vtp) at=14u
foreach column 0 1 2 3
  meas tran ped{$column} find v(xchannel.hold{$column}) at=5.35u
  meas tran sensor{$column} find v(xchannel.hold{$column}) at=8.35u
  meas tran inject{$column} find v(xchannel.hold{$column}) at=11.35u
end
meas tran inject_high0 find v(xchannel.hold0) at=14.35u
meas tran sensor_high3 find v(xchannel.hold3) at=14.35u
.endc
.end
