Leakage of kit inv_1 and of ebufn_2 with the driver off
* corner.inc sets the model corner, the temperature and vdd. Each
* instance has its own supply source, so one operating point gives
* every state.
.include corner.inc
.include sg13g2_inv_1.spice
.include sg13g2_ebufn_2.spice

* shared levels
vlo lo 0 0
vhi hi 0 {vdd}

* inv_1 with A low and A high
vinv_a0 sup_inv_a0 0 {vdd}
xinv_a0 y_inv_a0 lo sup_inv_a0 0 sg13g2_inv_1
vinv_a1 sup_inv_a1 0 {vdd}
xinv_a1 y_inv_a1 hi sup_inv_a1 0 sg13g2_inv_1

* ebufn_2 off (TE_B high), Z held at each rail, A at each level
vbuf_z0_a0 sup_z0_a0 0 {vdd}
vz_z0_a0 z_z0_a0 0 0
xbuf_z0_a0 z_z0_a0 lo hi sup_z0_a0 0 sg13g2_ebufn_2

vbuf_z0_a1 sup_z0_a1 0 {vdd}
vz_z0_a1 z_z0_a1 0 0
xbuf_z0_a1 z_z0_a1 hi hi sup_z0_a1 0 sg13g2_ebufn_2

vbuf_z1_a0 sup_z1_a0 0 {vdd}
vz_z1_a0 z_z1_a0 0 {vdd}
xbuf_z1_a0 z_z1_a0 lo hi sup_z1_a0 0 sg13g2_ebufn_2

vbuf_z1_a1 sup_z1_a1 0 {vdd}
vz_z1_a1 z_z1_a1 0 {vdd}
xbuf_z1_a1 z_z1_a1 hi hi sup_z1_a1 0 sg13g2_ebufn_2

.control
set num_threads=1
op

* supply current drawn from VDD, current into Z
let inv_a0_ivdd = -i(vinv_a0)
let inv_a1_ivdd = -i(vinv_a1)
let buf_z0_a0_ivdd = -i(vbuf_z0_a0)
let buf_z0_a1_ivdd = -i(vbuf_z0_a1)
let buf_z1_a0_ivdd = -i(vbuf_z1_a0)
let buf_z1_a1_ivdd = -i(vbuf_z1_a1)
let buf_z0_a0_iz = -i(vz_z0_a0)
let buf_z0_a1_iz = -i(vz_z0_a1)
let buf_z1_a0_iz = -i(vz_z1_a0)
let buf_z1_a1_iz = -i(vz_z1_a1)
print inv_a0_ivdd inv_a1_ivdd
print buf_z0_a0_ivdd buf_z0_a1_ivdd buf_z1_a0_ivdd buf_z1_a1_ivdd
print buf_z0_a0_iz buf_z0_a1_iz buf_z1_a0_iz buf_z1_a1_iz
.endc

.end
