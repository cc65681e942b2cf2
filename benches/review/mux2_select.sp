MUX2 select to output, one side state
* corner.inc sets the model corner, the temperature and the parameters
* vdd, slew (20-80 %), a0, a1 (levels as a share of vdd) and sfrom
* (the starting level of S).
.include corner.inc
.include sg13g2_mux2_1.spice

.param ramp={slew/0.6}
.param t0=200p
.param tstop={t0+ramp+1.5n}

* supplies and side inputs
vdd vdd 0 {vdd}
vss vss 0 0
va0 a0 0 {a0*vdd}
va1 a1 0 {a1*vdd}

* select ramp, 0-100 % in slew/0.6
vs s 0 pwl(0 {sfrom*vdd} {t0} {sfrom*vdd} {t0+ramp} {(1-sfrom)*vdd})

xmux x a0 a1 s vdd vss sg13g2_mux2_1
cload x 0 2f

.tran 1p {tstop}

* delay and output slew, X falling
.meas tran delay trig v(s) val={vdd/2} cross=1 targ v(x) val={vdd/2} fall=1
.meas tran out_slew trig v(x) val={0.8*vdd} fall=1 targ v(x) val={0.2*vdd} fall=1
.meas tran x_start find v(x) at={t0}
.meas tran x_end find v(x) at={tstop-10p}

.control
set num_threads=1
.endc

.end
