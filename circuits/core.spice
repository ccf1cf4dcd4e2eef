* Channel core

.include ctia.spice
.include resetnet.spice
.include darkmem.spice

.subckt core VDD VSS VSW IN OUT VREF VTH AZ AZ_B CLR CLR_B SAMPLE SAMPLE_B SLOW SLOW_B
+ PHI_D PHI_A
+ VBP VBPC VBNC VBC

* CTIA with N joined to the OTA gate
XCTIA VDD VSS IN OUT VREF AZ AZ_B CLR CLR_B N N VBP VBPC VBNC ctia

* charge-balancing reset
XRESET VSS IN VREF VTH PHI_D PHI_A resetnet

* dark-current memory
XDARK VDD VSS VSW IN OUT VREF SAMPLE SAMPLE_B SLOW SLOW_B VBC darkmem

.ends core
