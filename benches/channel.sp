* Issapix channel with its sequencer: pedestal frame, then 600, 1200, 1800 and 2400 e- in pixels 0 to 3, read at the pad

.include spice/sequencer_cosim.spice
.include spice/pixel_core.spice
.include build/netlist/bias.spice
.include build/netlist/col_mux.spice
.include build/netlist/pad_buffer.spice
.include spice/bias_wires.spice
.include spice/channel.spice
.include benches/tester.spice

* FRAMES
* Frame 0 reads unwritten holds, frame 1 is the pedestal, frame 2 has the hits.
* Columns are read in the order 0 1 3 2, connected on cycles 21, 26, 31 and 36 of the frame for four cycles each.
* Each pixel gets 600 e- more than the one before, so a crossed or repeated column shows as a wrong step.
.param t0=300n frame=3u cycle=100n electrons=600
.param t_hit={t0+2*frame+13*cycle}

Vsupply vdd 0 {vdd}
xtester clk rst_n 0 tester
xmode test_mode 0 tester_level before=0 after=0 t_step=1u
xsel0 col_sel0 0 tester_pulse t_first={t0+25*cycle-50n} width=1u period={frame}
xsel1 col_sel1 0 tester_pulse t_first={t0-50n} width=1u period={frame}
xvtp vtp 0 tester_level before=0 after=0 t_step=1u

xsensor0 sensor0 0 sensor electrons={1*electrons} t_hit={t_hit}
xsensor1 sensor1 0 sensor electrons={2*electrons} t_hit={t_hit}
xsensor2 sensor2 0 sensor electrons={3*electrons} t_hit={t_hit}
xsensor3 sensor3 0 sensor electrons={4*electrons} t_hit={t_hit}

xchannel vdd 0 clk rst_n test_mode col_sel0 col_sel1 vtp sensor0 sensor1 sensor2 sensor3 pad channel
Cload pad 0 10p

.option method=gear
.save v(pad) v(vdd) i(vsupply) v(xchannel.col_en0) v(xchannel.col_en1) v(xchannel.col_en2) v(xchannel.col_en3)
.save v(xchannel.hold0) v(xchannel.hold1) v(xchannel.hold2) v(xchannel.hold3)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1n 10.4u
wrdata pad.txt v(pad)
foreach column 0 1 2 3
  let charge = ($column + 1)*600
  echo "electrons$column = $&charge"
end

* pedestal frame read in frame 1, hit frame in frame 2
* The settled level is the pad at the end of the column's slot, 2 ns before its COL_EN falls through half the supply.
let threshold = v(vdd)[0]/2
foreach read 1 2
  let start = 300n + $read*3u
  let c0 = start + 2.1u
  let c1 = start + 2.6u
  let c3 = start + 3.1u
  let c2 = start + 3.6u
  foreach column 0 1 2 3
    let tc = c{$column}
    let from = tc - 20n
    meas tran edge{$read}_{$column} when v(xchannel.col_en{$column})=$&threshold rise=1 td=$&from
    meas tran close{$read}_{$column} when v(xchannel.col_en{$column})=$&threshold fall=1 td=$&from
    let early = edge{$read}_{$column} + 250n
    let settled = close{$read}_{$column} - 2n
    meas tran early{$read}_{$column} find v(pad) at=$&early
    meas tran settled{$read}_{$column} find v(pad) at=$&settled
  end
end
foreach column 0 1 2 3
  let pedestal = settled1_{$column}
  let hit = settled2_{$column}
  let early = early2_{$column}
  echo "ped_pad$column = $&pedestal"
  echo "hit_pad$column = $&hit"
  echo "early_pad$column = $&early"
end

* held levels after the hit frame's sample
foreach column 0 1 2 3
  meas tran hold_hit{$column} find v(xchannel.hold{$column}) at=8.35u
end

* supply power over the whole hit frame
let supply = -v(vdd)*i(vsupply)
meas tran power avg supply from=6.3u to=9.3u
let power_uw = power*1e6
echo "power_uw = $&power_uw"
.endc
.end
