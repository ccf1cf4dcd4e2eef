* Channel core

.subckt core VDD VSS VSW IN OUT VREF VTH AZ AZ_B SAMPLE SAMPLE_B PHI_D PHI_A
+ VBP VBPC VBN VBNC VBC

* CTIA with N joined to the OTA gate
XCTIA VDD VSS IN OUT VREF AZ AZ_B N N VBP VBPC VBN VBNC ctia

* charge-balancing reset
XRESET VSS IN VREF VTH PHI_D PHI_A resetnet

* dark-current memory
XDARK VDD VSS VSW IN OUT SAMPLE SAMPLE_B VBC darkmem

.ends core
