* Control inverters

.subckt controls VDD VSS AZ AZI AZB SAMPLE SAMPLEI SAMPLEB SLOW SLOWI SLOWB
+ CLR CLRI CLRB DUMP_EN DUMPI
* two inverters each, so both phases come from local gates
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
.ends controls

.subckt inverter Y A VDD VSS
* minimum devices: the loads are a few switch gates
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends inverter
