* Issapix large hit: pedestals of all four pixels before and after a 100,000 e- hit in pixel 0

.include benches/recovery_fixture.spice

* FRAMES
* Frame 0 reads unwritten holds and frame 1 has no hit. Pixel 0 gets 100,000 e- in frame 2, and frames 3 and 4
* have no hit. The soft reset slews at 10 nA and needs two frames to clear 100,000 e-, so frame 4 is read for
* the hit pixel.
xsensor0 sensor0 0 sensor electrons=0 t_hit=1
xlarge sensor0 0 hit electrons=100000 t_hit={t0+2*frame+13*cycle}

.control
set num_threads=1
tran 1n 14.4u

* held pedestals after the sample of frames 1 and 3, and pixel 0's in frame 4
foreach column 0 1 2 3
  meas tran ped_before{$column} find v(xchannel.hold{$column}) at=5.35u
  meas tran ped_large{$column} find v(xchannel.hold{$column}) at=11.35u
end
meas tran ped_large_next0 find v(xchannel.hold0) at=14.35u
.endc
.end
