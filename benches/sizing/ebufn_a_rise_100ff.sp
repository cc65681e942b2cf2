EBUFN_X2 and sg13g2_ebufn_2, A to Z rising at 500 ps and 100 fF, ss 1.08 V 125 C
* The kit's .spiceinit puts its model folder on the sourcepath, so the
* corner library is found by name. Both netlists are copied beside the deck.
.lib cornerMOSlv.lib mos_ss
.temp 125
.include EBUFN_X2.spice
.include sg13g2_ebufn_2.spice

.param supply=1.08
.param t0=200p
.param ramp={500p/0.6}
.param tstop={t0+ramp+5n}

* supplies, enable held low
vdd vdd 0 {supply}
vss vss 0 0
ven en_n 0 0

* A from 0 V to VDD, 500 ps from 20 % to 80 %
va a 0 pwl(0 0 {t0} 0 {t0+ramp} {supply})

* ours: A EN_N Z VDD VSS
xours a en_n z_ours vdd vss EBUFN_X2
cours z_ours 0 100f

* kit: Z A TE_B VDD VSS
xkit z_kit a en_n vdd vss sg13g2_ebufn_2
ckit z_kit 0 100f

.tran 1p {tstop} 0 5p

* delay A 50 % to Z 50 %, transition Z 20 % to 80 %, and the levels either side of the edge
.meas tran in_start find v(a) at={t0}
.meas tran in_end find v(a) at={tstop-10p}
.meas tran ours_delay trig v(a) val={supply/2} rise=1 targ v(z_ours) val={supply/2} rise=1
.meas tran ours_transition trig v(z_ours) val={0.2*supply} rise=1 targ v(z_ours) val={0.8*supply} rise=1
.meas tran ours_start find v(z_ours) at={t0}
.meas tran ours_end find v(z_ours) at={tstop-10p}
.meas tran kit_delay trig v(a) val={supply/2} rise=1 targ v(z_kit) val={supply/2} rise=1
.meas tran kit_transition trig v(z_kit) val={0.2*supply} rise=1 targ v(z_kit) val={0.8*supply} rise=1
.meas tran kit_start find v(z_kit) at={t0}
.meas tran kit_end find v(z_kit) at={tstop-10p}

.control
set num_threads=1
.endc

.end
