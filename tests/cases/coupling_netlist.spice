* coupling test netlist, written for tests/coupling.test
.subckt channel VDD VSS IN PHI_D EVENT
X1 xcore_xdark_g VSS cap_cmim l=10u w=10u
X2 xcore_n IN cap_cmim
+ l=20u w=20u
Cw1 PHI_D IN 6e-17
Cw2 in phi_d 0.04f
Cw3 EVENT xcore_xdark_g 1.5e-17
Cw4 PHI_D xcore_n 100a
Cw5 IN VSS 2.5e-14
.ends channel
