EBUFN_X2, EN_N rising with A low at 80 ps and 2 fF, EN_N pin energy when !A, tt 1.20 V 27 C
* The kit's .spiceinit puts its model folder on the sourcepath, so the
* corner library is found by name. The netlist is copied beside the deck.
.lib cornerMOSlv.lib mos_tt
.temp 27
.include EBUFN_X2.spice

* Integrate with Gear, so trapezoidal ringing stays out of the supply current.
.option method=gear

.param supply=1.20
.param slew=80p
.param load=2f
.param t0=200p
.param ramp={slew/0.6}
.param tstop={t0+ramp+3n}

* supplies
vdd vdd 0 {supply}
vss vss 0 0

* A low on a source of its own, so i(vdd) carries the cell's supply pin alone
va a 0 0

* EN_N from 0 V to VDD, 80 ps from 20 % to 80 %
ven en_n 0 pwl(0 0 {t0} 0 {t0+ramp} {supply})

* EBUFN_X2: A EN_N Z VDD VSS, Z driven low before the edge and floating after it
x1 a en_n z vdd vss EBUFN_X2
cz z 0 {load}

.tran 1p {tstop} 0 2p

* input slew and the levels either side of the edge
.meas tran en_n_start find v(en_n) at={t0}
.meas tran en_n_end find v(en_n) at={tstop-10p}
.meas tran en_n_slew trig v(en_n) val={0.2*supply} rise=1 targ v(en_n) val={0.8*supply} rise=1
.meas tran z_start find v(z) at={t0}
.meas tran z_end find v(z) at={tstop-10p}
.meas tran z_least min v(z) from={t0} to={tstop}
.meas tran z_most max v(z) from={t0} to={tstop}

* energy from VDD over the run, less the leakage before and after EN_N crosses 50 %
* Z keeps its level, so no load charge is taken off.
.meas tran charge integ i(vdd) from=0 to={tstop}
.meas tran current_before find i(vdd) at={t0}
.meas tran current_after find i(vdd) at={tstop-10p}
.meas tran input_time when v(en_n)={supply/2} rise=1
.meas tran energy param='-supply*(charge-current_before*input_time-current_after*(tstop-input_time))'

.control
set num_threads=1
.endc

.end
