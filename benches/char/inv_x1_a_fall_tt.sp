INV_X1, A rising to Y falling at 200 ps and 50 fF, delay and slew, tt 1.20 V 27 C
* The kit's .spiceinit puts its model folder on the sourcepath, so the
* corner library is found by name. The netlist is copied beside the deck.
.lib cornerMOSlv.lib mos_tt
.temp 27
.include INV_X1.spice

.param supply=1.20
.param slew=200p
.param t0=200p
.param ramp={slew/0.6}
.param tstop={t0+ramp+3n}

* supplies
vdd vdd 0 {supply}
vss vss 0 0

* A from 0 V to VDD, 200 ps from 20 % to 80 %
va a 0 pwl(0 0 {t0} 0 {t0+ramp} {supply})

* INV_X1: A Y VDD VSS
x1 a y vdd vss INV_X1
cy y 0 50f

.tran 1p {tstop} 0 2p

* input slew, delay A 50 % to Y 50 %, output slew and the levels either side of the edge
.meas tran a_start find v(a) at={t0}
.meas tran a_end find v(a) at={tstop-10p}
.meas tran a_slew trig v(a) val={0.2*supply} rise=1 targ v(a) val={0.8*supply} rise=1
.meas tran y_delay trig v(a) val={supply/2} rise=1 targ v(y) val={supply/2} fall=1
.meas tran y_slew trig v(y) val={0.8*supply} fall=1 targ v(y) val={0.2*supply} fall=1
.meas tran y_start find v(y) at={t0}
.meas tran y_end find v(y) at={tstop-10p}

.control
set num_threads=1
.endc

.end
