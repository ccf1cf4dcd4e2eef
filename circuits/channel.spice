* Readout channel

.subckt channel VDD VSS VDDE VSSE VSW IN VREF VTH IBIAS AZ SAMPLE SLOW CLR DUMP_EN EVENT

XBIAS VDD VSS IBIAS VBP VBPC VBN VBNC VBC VBPE VBNE bias

XCORE VDD VSS VSW IN OUT VREF VTH AZI AZB CLRI CLRB SAMPLEI SAMPLEB SLOWI SLOWB
+ PHI_D PHI_A VBP VBPC VBNC VBC core

* event path on its own rails, so that each dump's kicks stay off VDD
XCOMP VDDE VSSE OUT VTH COMP VBNE VBPE comparator
XONE VDDE VSSE COMP DUMPI PHI_D PHI_A EVENT VBNE VBPE monostable

* control inputs: two inverters each, so both phases come from local gates
XAZ1 AZB AZ VDD VSS inverter
XAZ2 AZI AZB VDD VSS inverter
XSA1 SAMPLEB SAMPLE VDD VSS inverter
XSA2 SAMPLEI SAMPLEB VDD VSS inverter
XSL1 SLOWB SLOW VDD VSS inverter
XSL2 SLOWI SLOWB VDD VSS inverter
XCL1 CLRB CLR VDD VSS inverter
XCL2 CLRI CLRB VDD VSS inverter
XDE1 DUMPB DUMP_EN VDD VSS inverter
XDE2 DUMPI DUMPB VDD VSS inverter

.ends channel

.subckt inverter Y A VDD VSS
* minimum devices: the loads are a few switch gates
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends inverter
