* MUX2_X1 ports on resistors, so that every input state draws its own known power
.subckt MUX2_X1 D0 D1 S Y VDD VSS
R0 D0 VSS 1meg
R1 D1 VSS 2meg
R2 S VSS 4meg
R3 VDD VSS 8meg
R4 Y VSS 1meg
.ends
