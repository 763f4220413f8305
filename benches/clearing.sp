* Issapix clearing current: the soft reset's tail through the pair and the return mirror, with MA taking all of it

.include build/netlist/soft_reset.spice
.include build/netlist/bias.spice
.include spice/bias_wires.spice

Vsupply vdd 0 {vdd}
xbias vbn vcasn vcasp vbrst vref vpre vz vg vbsf vdd 0 bias
xbias_wires vbn vcasn vcasp vbrst vref vz vg 0 bias_wires

* RESET ON, OUT OVERLOADED
* OUT at VDD steers the whole tail through MA, so M8 returns tail x M8/M7 into IN. IN sits where the
* preamplifier's input holds it in reset, about an lvt VSG below VDD.
Vrst rst 0 {vdd}
Vpreset preset 0 0
Vout out 0 {vdd}
Vin in 0 {vdd - 0.45}
xreset in out vref vbrst vz vg rst preset vdd 0 soft_reset

.control
set num_threads=1
op
let clearing_na = i(vin) * 1e9
echo "clearing_na = $&clearing_na"
.endc
.end
