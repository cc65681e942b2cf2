MUX2_X1 leakage with D0 and D1 high and S low, ss 1.08 V 125 C
* The kit's .spiceinit puts its model folder on the sourcepath, so the
* corner library is found by name. The netlist is copied beside the deck.
.lib cornerMOSlv.lib mos_ss
.temp 125
.include MUX2_X1.spice

.param supply=1.08

* supplies
vdd vdd 0 {supply}
vss vss 0 0

* inputs on sources of their own, so their gate leakage is counted
vd0 d0 0 {supply}
vd1 d1 0 {supply}
vs s 0 0

* MUX2_X1: D0 D1 S Y VDD VSS, with Y open
x1 d0 d1 s y vdd vss MUX2_X1

* sum the power delivered by every source at the operating point
.control
set num_threads=1
op
let supply_power = -v(vdd)*i(vdd) - v(vss)*i(vss)
let input_power = -v(d0)*i(vd0) - v(d1)*i(vd1) - v(s)*i(vs)
let power = supply_power + input_power
let y_level = v(y)
print supply_power input_power power y_level
quit
.endc

.end
