Tri-state outputs held against a 10 kohm pull, driver on
* corner.inc sets the model corner, the temperature and vdd.
.include corner.inc
.include sg13g2_ebufn_2.spice
.include tinv_x1_analogue.spice

* supplies and levels
vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* ebufn_2 (Z = A), TE_B low
xbuf_high z_buf_high hi lo vdd 0 sg13g2_ebufn_2
rbuf_high z_buf_high 0 10k
xbuf_low z_buf_low lo lo vdd 0 sg13g2_ebufn_2
rbuf_low z_buf_low vdd 10k

* TINV_X1 analogue (Z = !A), EN_N low
xtinv_high z_tinv_high lo lo vdd 0 tinv_x1_analogue
rtinv_high z_tinv_high 0 10k
xtinv_low z_tinv_low hi lo vdd 0 tinv_x1_analogue
rtinv_low z_tinv_low vdd 10k

.control
set num_threads=1
op

* offset from the driven rail, as a share of VDD
let supply = v(vdd)
let buf_high_offset = (supply - v(z_buf_high)) / supply
let buf_low_offset = v(z_buf_low) / supply
let tinv_high_offset = (supply - v(z_tinv_high)) / supply
let tinv_low_offset = v(z_tinv_low) / supply
print supply
print buf_high_offset buf_low_offset tinv_high_offset tinv_low_offset
.endc

.end
