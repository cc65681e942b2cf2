EBUFN_X2, EN_N falling to Z enabled at 30 ps and 8 fF with A high and low, delay and slew, tt 1.20 V 27 C
* The kit's .spiceinit puts its model folder on the sourcepath, so the
* corner library is found by name. The netlist is copied beside the deck.
.lib cornerMOSlv.lib mos_tt
.temp 27
.include EBUFN_X2.spice

.param supply=1.20
.param slew=30p
.param load=8f
.param t0=200p
.param ramp={slew/0.6}
.param tstop={t0+ramp+3n}

* supplies
vdd vdd 0 {supply}
vss vss 0 0

* EN_N from VDD to 0 V, 30 ps from 80 % to 20 %
ven en_n 0 pwl(0 {supply} {t0} {supply} {t0+ramp} 0)

* EBUFN_X2: A EN_N Z VDD VSS, A high so Z rises, A low so Z falls
x_up vdd en_n z_up vdd vss EBUFN_X2
cz_up z_up 0 {load}
x_down vss en_n z_down vdd vss EBUFN_X2
cz_down z_down 0 {load}

* Start each Z at the rail opposite to A, with no pull. The .ic holds it there
* only for the operating point, and the off driver's leakage moves it well
* under a millivolt before EN_N falls.
.ic v(z_up)=0 v(z_down)={supply}

.tran 1p {tstop} 0 2p

* input slew and levels
.meas tran en_n_start find v(en_n) at={t0}
.meas tran en_n_end find v(en_n) at={tstop-10p}
.meas tran en_n_slew trig v(en_n) val={0.8*supply} fall=1 targ v(en_n) val={0.2*supply} fall=1

* A high: delay EN_N 50 % to Z 50 %, output slew and Z either side of the edge
.meas tran up_delay trig v(en_n) val={supply/2} fall=1 targ v(z_up) val={supply/2} rise=1
.meas tran up_z_slew trig v(z_up) val={0.2*supply} rise=1 targ v(z_up) val={0.8*supply} rise=1
.meas tran up_z_start find v(z_up) at={t0}
.meas tran up_z_end find v(z_up) at={tstop-10p}

* A low: the same measures
.meas tran down_delay trig v(en_n) val={supply/2} fall=1 targ v(z_down) val={supply/2} fall=1
.meas tran down_z_slew trig v(z_down) val={0.8*supply} fall=1 targ v(z_down) val={0.2*supply} fall=1
.meas tran down_z_start find v(z_down) at={t0}
.meas tran down_z_end find v(z_down) at={tstop-10p}

.control
set num_threads=1
.endc

.end
