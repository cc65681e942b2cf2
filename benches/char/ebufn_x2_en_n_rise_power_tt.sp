EBUFN_X2, EN_N falling to Z enabled high at 80 ps and 20 fF, internal energy, tt 1.20 V 27 C
* The kit's .spiceinit puts its model folder on the sourcepath, so the
* corner library is found by name. The netlist is copied beside the deck.
.lib cornerMOSlv.lib mos_tt
.temp 27
.include EBUFN_X2.spice

* Integrate with Gear, so trapezoidal ringing stays out of the supply current.
.option method=gear

.param supply=1.20
.param slew=80p
.param load=20f
.param t0=200p
.param ramp={slew/0.6}
.param tstop={t0+ramp+3n}

* supplies
vdd vdd 0 {supply}
vss vss 0 0

* EN_N from VDD to 0 V, 80 ps from 80 % to 20 %
ven en_n 0 pwl(0 {supply} {t0} {supply} {t0+ramp} 0)

* EBUFN_X2: A EN_N Z VDD VSS, A high so Z rises
x1 vdd en_n z vdd vss EBUFN_X2

* The load hangs on a 0 V source, so the charge it takes is its own current integrated.
vload z z_load 0
cz z_load 0 {load}

* Start Z at 0 V with no pull. The .ic holds it there only for the operating
* point, and the off driver's leakage moves it well under a millivolt before
* EN_N falls.
.ic v(z)=0

.tran 1p {tstop} 0 2p

* input slew and the levels either side of the edge
.meas tran en_n_start find v(en_n) at={t0}
.meas tran en_n_end find v(en_n) at={tstop-10p}
.meas tran en_n_slew trig v(en_n) val={0.8*supply} fall=1 targ v(en_n) val={0.2*supply} fall=1
.meas tran z_start find v(z) at={t0}
.meas tran z_end find v(z) at={tstop-10p}

* energy from VDD over the run, less the leakage before and after EN_N crosses 50 % and VDD times the load's charge
.meas tran charge integ i(vdd) from=0 to={tstop}
.meas tran load_charge integ i(vload) from=0 to={tstop}
.meas tran current_before find i(vdd) at={t0}
.meas tran current_after find i(vdd) at={tstop-10p}
.meas tran input_time when v(en_n)={supply/2} fall=1
.meas tran energy param='-supply*(charge-current_before*input_time-current_after*(tstop-input_time))-supply*load_charge'

.control
set num_threads=1
.endc

.end
