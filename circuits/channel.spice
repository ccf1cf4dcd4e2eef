* Readout channel

.include bias.spice
.include core.spice
.include comparator.spice
.include monostable.spice
.include controls.spice

.subckt channel VDD VSS VDDE VSSE VSW IN VREF VTH IBIAS AZ SAMPLE SLOW CLR DUMP_EN EVENT

XBIAS VDD VSS IBIAS VBP VBPC VBN VBNC VBC VBPE VBNE bias

XCORE VDD VSS VSW IN OUT VREF VTH AZI AZB CLRI CLRB SAMPLEI SAMPLEB SLOWI SLOWB
+ PHI_D PHI_A VBP VBPC VBNC VBC core

* event path on its own rails, so that each dump's kicks stay off VDD
XCOMP VDDE VSSE OUT VTH COMP VBNE VBPE VSS comparator
XONE VDDE VSSE COMP DUMPI PHI_D PHI_A EVENT VBNE VBPE VSS monostable

XCTL VDD VSS AZ AZI AZB SAMPLE SAMPLEI SAMPLEB SLOW SLOWI SLOWB CLR CLRI CLRB
+ DUMP_EN DUMPI controls

.ends channel
