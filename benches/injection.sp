* Issapix injection: a 600 e- sensor pulse against a test-pulse step of the same nominal charge

.include spice/sequencer_cosim.spice
.include spice/pixel_core.spice
.include spice/channel.spice
.include benches/tester.spice

* CHARGE
* Cinj is the schematic's 1 x 1 um cap_mim_m3_1 at typical, 2 fF/um2 over (1 + 0.15 um)^2, until the core
* is drawn and extracted. VTP sets the same nominal charge as the sensor pulse at every corner.
.param electrons=600 cinj_tt=2.645f
.param vtp_level={electrons*1.602176634e-19/cinj_tt}

* FRAMES
* Frame 0 reads unwritten holds, frame 1 is the pedestal, frame 2 has 600 e- in every pixel, and frame 3 is
* the first in test mode: TEST_MODE is sampled at its cycle 0 and column 3 (frame mod 4) is injected.
.param t0=300n frame=3u cycle=100n

Vsupply vdd 0 {vdd}
xtester clk rst_n 0 tester
xmode test_mode 0 tester_level before=0 after={vdd} t_step={t0+3*frame-50n}
xsel0 col_sel0 0 tester_level before=0 after=0 t_step=1u
xsel1 col_sel1 0 tester_level before=0 after=0 t_step=1u
xvtp vtp 0 tester_level before={vtp_level} after={vtp_level} t_step=1u

xsensor0 sensor0 0 sensor electrons={electrons} t_hit={t0+2*frame+13*cycle}
xsensor1 sensor1 0 sensor electrons={electrons} t_hit={t0+2*frame+13*cycle}
xsensor2 sensor2 0 sensor electrons={electrons} t_hit={t0+2*frame+13*cycle}
xsensor3 sensor3 0 sensor electrons={electrons} t_hit={t0+2*frame+13*cycle}

xchannel vdd 0 clk rst_n test_mode col_sel0 col_sel1 vtp sensor0 sensor1 sensor2 sensor3 pad channel
Cload pad 0 10p

.option method=gear
.save v(vtp) v(xchannel.hold0) v(xchannel.hold1) v(xchannel.hold2) v(xchannel.hold3)

.control
set num_threads=1
tran 1n 11.4u
echo "electrons = 600"
echo "cinj_tt = 2.645e-15"
meas tran vtp find v(vtp) at=10u
foreach column 0 1 2 3
  meas tran ped{$column} find v(xchannel.hold{$column}) at=5.35u
  meas tran sensor{$column} find v(xchannel.hold{$column}) at=8.35u
  meas tran inject{$column} find v(xchannel.hold{$column}) at=11.35u
end
.endc
.end
