* MUX2_X1: Y = S ? D1 : D0
* Select inverter, AOI-style mux onto n_yb = !Y, output inverter
.SUBCKT MUX2_X1 D0 D1 S Y VDD VSS
*.PININFO D0:I D1:I S:I Y:O VDD:B VSS:B
MN0 n_sb S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 n_sb S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 n_q1 S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n_yb D1 n_q1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n_yb D0 n_q2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 n_q2 n_sb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 n_p1 S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 n_yb D0 n_p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 n_yb D1 n_p2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 n_p2 n_sb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 Y n_yb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 Y n_yb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
