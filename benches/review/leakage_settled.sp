Settled leakage of kit ebufn_2 with the driver off, by transient
* corner.inc sets the model corner, the temperature and vdd.
.include corner.inc
.include sg13g2_ebufn_2.spice

* The stack nodes charge from leakage alone and settle within about
* 10 us at ss 125 C, so a 100 us hold leaves a wide margin.
.param tramp=1n
.param tstop=100u

* supply, TE_B and A rise together from 0 V
vsupply rail 0 pwl(0 0 {tramp} {vdd})
vteb teb 0 pwl(0 0 {tramp} {vdd})
vain ain 0 pwl(0 0 {tramp} {vdd})

* Z held at 0 V from the start
vzhold zhold 0 0

* zero-volt meters, positive into the cell
vmeter_vdd rail vdd_cell 0
vmeter_z zhold z 0

xbuf z ain teb vdd_cell 0 sg13g2_ebufn_2

* Use gear integration, because the trapezoidal rule rings on the
* nearly floating stack nodes and the current then swings by a few percent
* from one step to the next long after the circuit has settled.
.options method=gear

* start from every node at 0 V rather than from an operating point
.tran 100n {tstop} uic

* Read the currents 100 ns before the end, because at={tstop} falls
* just outside the run by a rounding error.
.meas tran settled_ivdd find i(vmeter_vdd) at={tstop-100n}
.meas tran settled_iz find i(vmeter_z) at={tstop-100n}

.control
set num_threads=1
.endc

.end
