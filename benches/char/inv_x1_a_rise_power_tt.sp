INV_X1, A falling to Y rising at 80 ps and 1 fF, internal energy, tt 1.20 V 27 C
* The kit's .spiceinit puts its model folder on the sourcepath, so the
* corner library is found by name. The netlist is copied beside the deck.
.lib cornerMOSlv.lib mos_tt
.temp 27
.include INV_X1.spice

* Integrate with Gear, so trapezoidal ringing stays out of the supply current.
.option method=gear

.param supply=1.20
.param slew=80p
.param load=1f
.param t0=200p
.param ramp={slew/0.6}
.param tstop={t0+ramp+3n}

* supplies
vdd vdd 0 {supply}
vss vss 0 0

* A from VDD to 0 V, 80 ps from 80 % to 20 %
va a 0 pwl(0 {supply} {t0} {supply} {t0+ramp} 0)

* INV_X1: A Y VDD VSS
x1 a y vdd vss INV_X1
cy y 0 {load}

.tran 1p {tstop} 0 2p

* input slew and the levels either side of the edge
.meas tran a_start find v(a) at={t0}
.meas tran a_end find v(a) at={tstop-10p}
.meas tran a_slew trig v(a) val={0.8*supply} fall=1 targ v(a) val={0.2*supply} fall=1
.meas tran y_start find v(y) at={t0}
.meas tran y_end find v(y) at={tstop-10p}

* energy from VDD over the run, less the leakage before and after A crosses 50 % and the load's C VDD^2
.meas tran charge integ i(vdd) from=0 to={tstop}
.meas tran current_before find i(vdd) at={t0}
.meas tran current_after find i(vdd) at={tstop-10p}
.meas tran input_time when v(a)={supply/2} fall=1
.meas tran energy param='-supply*(charge-current_before*input_time-current_after*(tstop-input_time))-load*supply*supply'

.control
set num_threads=1
.endc

.end
