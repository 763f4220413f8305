* FRAMES
* Frame 0 reads an unwritten hold, frame 1 has no hit, frame 2 has 600 e-.
* COL_SEL stays 0, so column 0 is connected from cycle 21 to cycle 9 of the next frame.
.param t0=300n frame=3u cycle=100n electrons=600
.param t_hit={t0+2*frame+13*cycle}

Vsupply vdd 0 {vdd}
xtester clk rst_n 0 tester
xmode test_mode 0 tester_level before=0 after=0 t_step=1u
xsel0 col_sel0 0 tester_level before=0 after=0 t_step=1u
xsel1 col_sel1 0 tester_level before=0 after=0 t_step=1u
xvtp vtp 0 tester_level before=0 after=0 t_step=1u
xsensor in 0 sensor electrons={electrons} t_hit={t_hit}

xreadout vdd 0 clk rst_n test_mode col_sel0 col_sel1 vtp in pad single_pixel
Cload pad 0 10p

.option method=gear
.save v(pad) v(in) v(vdd) v(xreadout.hold0) v(xreadout.xpad.src)

.control
set num_threads=1
tran 1n 9.3u
echo "electrons = 600"
meas tran pad_nohit find v(pad) at=6.25u
meas tran pad_hit find v(pad) at=9.25u
meas tran hold_nohit find v(xreadout.hold0) at=5.35u
meas tran hold_hit find v(xreadout.hold0) at=8.35u

* headroom at the pedestal
let vsg = v(vdd) - v(in)
meas tran input_vsg find vsg at=6.25u
meas tran sink_vds find v(xreadout.xpad.src) at=6.25u
.endc
.end
