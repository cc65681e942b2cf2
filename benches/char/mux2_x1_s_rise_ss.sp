MUX2_X1, S to Y rising at 80 ps and 200 fF in both side states, delay and slew, ss 1.08 V 125 C
* The kit's .spiceinit puts its model folder on the sourcepath, so the
* corner library is found by name. The netlist is copied beside the deck.
.lib cornerMOSlv.lib mos_ss
.temp 125
.include MUX2_X1.spice

.param supply=1.08
.param slew=80p
.param t0=200p
.param ramp={slew/0.6}
.param tstop={t0+ramp+8n}

* supplies
vdd vdd 0 {supply}
vss vss 0 0

* S rising with D0 low and D1 high, so Y follows D1 up
vs_up s_up 0 pwl(0 0 {t0} 0 {t0+ramp} {supply})
x_up vss vdd s_up y_up vdd vss MUX2_X1
cy_up y_up 0 200f

* S falling with D0 high and D1 low, so Y follows D0 up
vs_down s_down 0 pwl(0 {supply} {t0} {supply} {t0+ramp} 0)
x_down vdd vss s_down y_down vdd vss MUX2_X1
cy_down y_down 0 200f

.tran 1p {tstop} 0 2p

* S rising: input slew, delay S 50 % to Y 50 %, output slew and the levels either side of the edge
.meas tran up_s_start find v(s_up) at={t0}
.meas tran up_s_end find v(s_up) at={tstop-10p}
.meas tran up_s_slew trig v(s_up) val={0.2*supply} rise=1 targ v(s_up) val={0.8*supply} rise=1
.meas tran up_delay trig v(s_up) val={supply/2} rise=1 targ v(y_up) val={supply/2} rise=1
.meas tran up_y_slew trig v(y_up) val={0.2*supply} rise=1 targ v(y_up) val={0.8*supply} rise=1
.meas tran up_y_start find v(y_up) at={t0}
.meas tran up_y_end find v(y_up) at={tstop-10p}

* S falling: the same measures
.meas tran down_s_start find v(s_down) at={t0}
.meas tran down_s_end find v(s_down) at={tstop-10p}
.meas tran down_s_slew trig v(s_down) val={0.8*supply} fall=1 targ v(s_down) val={0.2*supply} fall=1
.meas tran down_delay trig v(s_down) val={supply/2} fall=1 targ v(y_down) val={supply/2} rise=1
.meas tran down_y_slew trig v(y_down) val={0.2*supply} rise=1 targ v(y_down) val={0.8*supply} rise=1
.meas tran down_y_start find v(y_down) at={t0}
.meas tran down_y_end find v(y_down) at={tstop-10p}

.control
set num_threads=1
.endc

.end
