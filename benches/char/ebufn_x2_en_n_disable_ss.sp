EBUFN_X2, EN_N rising to Z released at 200 ps with A low and high, driver current delay and transition, ss 1.08 V 125 C
* The kit's .spiceinit puts its model folder on the sourcepath, so the
* corner library is found by name. The netlist is copied beside the deck.
.lib cornerMOSlv.lib mos_ss
.temp 125
.include EBUFN_X2.spice

.param supply=1.08
.param slew=200p
.param pull=10k
.param t0=200p
.param ramp={slew/0.6}
.param tstop={t0+ramp+3n}
.csparam supply={supply}
.csparam pull={pull}
.csparam t0={t0}
.csparam tstop={tstop}

* supplies
vdd vdd 0 {supply}
vss vss 0 0

* An element cannot be taken out between the operating point and the
* transient, so a second copy of each cell rests against the pull with EN_N
* low, and its Z level is given to the held copy's source.
x_rise_rest vss vss z_rise_rest vdd vss EBUFN_X2
r_rise z_rise_rest vdd {pull}
x_fall_rest vdd vss z_fall_rest vdd vss EBUFN_X2
r_fall z_fall_rest vss {pull}

* EN_N from 0 V to VDD, 200 ps from 20 % to 80 %
ven en_n 0 pwl(0 0 {t0} 0 {t0+ramp} {supply})

* EBUFN_X2: A EN_N Z VDD VSS, A low so Z leaves 0 (cell_rise), A high so Z leaves 1 (cell_fall).
* Nothing but the source is on Z, so its current is the driver's alone. A
* pulled or loaded Z would add the discharge of its own capacitance.
x_rise vss en_n z_rise vdd vss EBUFN_X2
vz_rise z_rise 0 0
x_fall vdd en_n z_fall vdd vss EBUFN_X2
vz_fall z_fall 0 0

* input slew and levels
.meas tran en_n_start find v(en_n) at={t0}
.meas tran en_n_end find v(en_n) at={tstop-10p}
.meas tran en_n_slew trig v(en_n) val={0.2*supply} rise=1 targ v(en_n) val={0.8*supply} rise=1

* current of each held Z at the end of the run
.meas tran rise_released find i(vz_rise) at={tstop-10p}
.meas tran fall_released find i(vz_fall) at={tstop-10p}

.control
set num_threads=1

* find the rest levels and the pull currents, with i(vz) taken positive into Z's source
op
let rise_level = v(z_rise_rest)
let fall_level = v(z_fall_rest)
let rise_pull = (v(z_rise_rest) - v(vdd)) / pull
let fall_pull = (v(z_fall_rest) - v(vss)) / pull
print rise_level fall_level rise_pull fall_pull

* hold each Z at its rest level and run EN_N's edge
alter vz_rise dc = $&rise_level
alter vz_fall dc = $&fall_level
tran 1p $&tstop 0 2p

* delay from EN_N at 50 % to the source's current last passing 10 % of its settled value
meas tran rise_settled find i(vz_rise) at=$&t0
meas tran fall_settled find i(vz_fall) at=$&t0
let half = supply / 2
let rise_end = 0.1 * rise_settled
let fall_end = 0.1 * fall_settled
meas tran rise_delay trig v(en_n) val=$&half rise=1 targ i(vz_rise) val=$&rise_end rise=last
meas tran fall_delay trig v(en_n) val=$&half rise=1 targ i(vz_fall) val=$&fall_end fall=last

* transition from the current's last fall through 80 % of its settled value to its last fall through 20 %
* The A low copy draws current out of Z, so its current is negative and a
* fall in magnitude is measured as a rise.
let rise_high = 0.8 * rise_settled
let rise_low = 0.2 * rise_settled
let fall_high = 0.8 * fall_settled
let fall_low = 0.2 * fall_settled
meas tran rise_slew trig i(vz_rise) val=$&rise_high rise=last targ i(vz_rise) val=$&rise_low rise=last
meas tran fall_slew trig i(vz_fall) val=$&fall_high fall=last targ i(vz_fall) val=$&fall_low fall=last
quit
.endc

.end
