* EBUFN_X2: Z = A when EN_N = 0, else high impedance
* Data inverter, enable inverter, and an output stage of two fingers a device
.SUBCKT EBUFN_X2 A EN_N Z VDD VSS
*.PININFO A:I EN_N:I Z:O VDD:B VSS:B
MN0 n_an A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 n_an A VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN1 n_en EN_N VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP1 n_en EN_N VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MN2 Z n_an n_n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Z n_an n_n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 n_n1 n_en VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 n_n1 n_en VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 Z n_an n_p1 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP3 Z n_an n_p1 VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP4 n_p1 EN_N VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
MP5 n_p1 EN_N VDD VDD sg13_lv_pmos m=1 w=1.120u l=130.00n ng=1
.ENDS
