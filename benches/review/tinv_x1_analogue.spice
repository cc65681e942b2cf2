* TINV_X1 analogue, Z = !A when EN_N = 0
* Enable devices sit at the rails and data devices at Z, in stacks of two
* 1.12 um PMOS and two 0.74 um NMOS. Inner nodes share diffusion.
.subckt tinv_x1_analogue Z A EN_N VDD VSS

* enable inverter
xpe en EN_N VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p pd=2.92u as=0.3808p ps=2.92u
xne en EN_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p pd=2.16u as=0.2516p ps=2.16u

* output stack
xp1 p1 EN_N VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.2128p pd=1.5u as=0.3808p ps=2.92u
xp2 Z A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p pd=2.92u as=0.2128p ps=1.5u
xn2 Z A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p pd=2.16u as=0.1406p ps=1.12u
xn1 n1 en VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.1406p pd=1.12u as=0.2516p ps=2.16u

.ends tinv_x1_analogue
