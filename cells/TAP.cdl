* TAP: NWell tie to VDD, substrate tie to VSS
.SUBCKT TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
