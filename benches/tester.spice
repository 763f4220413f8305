* Sensor and tester models shared by the benches

* SENSOR
* The hit is a 20 ns pulse of electrons into IN, so conventional current leaves IN.
.subckt sensor IN VSS electrons=0 t_hit=1
Cdet IN VSS 5.5f
Ileak IN VSS 10p
xhit IN VSS hit electrons={electrons} t_hit={t_hit}
.ends

.subckt hit IN VSS electrons=0 t_hit=1
Ihit IN VSS pulse(0 {electrons*1.602176634e-19/20n} {t_hit} 2n 2n 18n 1)
.ends

* TESTER CLOCK AND RESET
* 10 MHz with rising edges on multiples of 100 ns. RST_N is released on the falling edge at 250 ns,
* so cycle 0 of frame 0 starts on the rising edge at 300 ns.
.subckt tester CLK RST_N VSS
Vclk clk_source VSS pulse(0 {vdd} 0 2n 2n 48n 100n)
Rclk clk_source CLK 1k
Vrst rst_source VSS pwl(0 0 249n 0 251n {vdd})
Rrst rst_source RST_N 1k
.ends

* TESTER LEVEL
* A level from the tester through its 1 kohm source, stepping at t_step with 2 ns edges.
.subckt tester_level OUT VSS before=0 after=0 t_step=1
Vlevel level_source VSS pwl(0 {before} {t_step} {before} {t_step+2n} {after})
Rlevel level_source OUT 1k
.ends

* TESTER PULSE
* A periodic logic line from the tester, high for width from t_first on every period.
.subckt tester_pulse OUT VSS t_first=1 width=1 period=3u
Vpulse pulse_source VSS pulse(0 {vdd} {t_first} 2n 2n {width-2n} {period})
Rpulse pulse_source OUT 1k
.ends
