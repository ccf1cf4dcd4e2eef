* Readout channel

.subckt channel VDD VSS VSW IN VREF VTH IBIAS AZ SAMPLE SLOW CLR DUMP_EN EVENT

XBIAS VDD VSS IBIAS VBP VBPC VBN VBNC VBC VBPE VBNE bias

XCORE VDD VSS VSW IN OUT VREF VTH AZI AZB CLRI CLRB SAMPLEI SAMPLEB SLOWI SLOWB
+ PHI_D PHI_A VBP VBPC VBNC VBC core

XCOMP VDD VSS OUT VTH COMP VBNE VBPE comparator

XONE VDD VSS COMP DUMPI PHI_D PHI_A EVENT VBNE VBPE monostable

XCTL VDD VSS AZ AZI AZB SAMPLE SAMPLEI SAMPLEB SLOW SLOWI SLOWB CLR CLRI CLRB
+ DUMP_EN DUMPI controls

.ends channel
