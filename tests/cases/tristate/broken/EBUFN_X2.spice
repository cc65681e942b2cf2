* EBUFN_X2 whose output stage names a model the kit lacks, for the tri-state check tests
.subckt EBUFN_X2 A EN_N Z VDD VSS
X0 Z A VDD VDD sg13_lv_pmos_missing w=1.12u l=0.13u
X1 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
