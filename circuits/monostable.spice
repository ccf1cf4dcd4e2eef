* Dump monostable

.subckt monostable VDD VSS COMP DUMP_EN PHI_D PHI_A EVENT VBN VBP

* trigger
XFIRE FIRE_B COMP DUMP_EN READY VDD VSS monostable_nand3

* pulse latch, cleared at the end of the pulse or while DUMP_EN is low
XSET Q FIRE_B Q_B VDD VSS monostable_nand2
XCLEAR Q_B Q DUMP_EN PULSE_END_B VDD VSS monostable_nand3

* pulse timer
XPULSE VDD VSS Q PULSE_END PULSE_END_B PULSE_RAMP VBP monostable_timer
* 7 fF plus about 2 fF on the ramp node: 400 ns at 25 nA to VDD less 120 mV
XCPULSE PULSE_RAMP VSS cap_cmim w=2.16u l=2.16u

* recovery timer, runs while the latch is clear
XRECOVER VDD VSS Q_B READY READY_B RECOVER_RAMP VBP monostable_timer
* 2.6 fF plus the node's own 2 fF: 200 ns, longer than the comparator fall delay
XCRECOVER RECOVER_RAMP VSS cap_cmim w=1.32u l=1.32u

* non-overlap
XAGATE A_INT Q D_LATE VDD VSS monostable_nor2
XDGATE D_INT Q_B A_LATE VDD VSS monostable_nor2

* phase drivers
* about 4 fF of switch gate on each phase
XA1 A_B A_INT VDD VSS monostable_inverter
XA2 PHI_A A_B VDD VSS monostable_inverter wp=0.3u
XD1 D_B D_INT VDD VSS monostable_inverter
XD2 PHI_D D_B VDD VSS monostable_inverter wp=0.3u

* phase sense delays
* Each phase waits until the other is below this inverter's threshold and
* then for two long-channel gate delays, about 1 ns at 0.3 V, so that the
* switches of the other phase are open before its own close. Longer gates
* buy more gap at about 6 fC an event for each doubling.
XA3 A_SENSE PHI_A VDD VSS monostable_inverter l=1u
XA4 A_LATE A_SENSE VDD VSS monostable_inverter l=1u
XD3 D_SENSE PHI_D VDD VSS monostable_inverter l=1u
XD4 D_LATE D_SENSE VDD VSS monostable_inverter l=1u

* event buffer
* drives one sg13g2_buf_1 input
XE1 EVENT_B D_INT VDD VSS monostable_inverter
XE2 EVENT EVENT_B VDD VSS monostable_inverter wp=0.3u

.ends monostable


.subckt monostable_timer VDD VSS START DONE DONE_B RAMP VBP

* start inverse, minimum devices
XMS1 START_B START VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMS2 START_B START VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* ramp current
* one PMOS unit, 25 nA; its source stays at VDD so its gate capacitance
* does not kick VBP
XMR1 SOURCE VBP VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch, wide enough to drop under 1 mV at 25 nA
XMR2 RAMP START_B SOURCE VDD sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
* ramp reset, minimum: it empties 9 fF in a few ns
XMR3 RAMP START_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* level detector
* The gate sits at VBP and the source on the ramp, so it only conducts once
* RAMP is within about 120 mV of VDD. The pulse therefore scales with VDD
* rather than with a threshold, and SENSE is charged by ramp current alone.
XMD1 SENSE VBP RAMP VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sense reset, minimum
XMD2 SENSE START_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* second stage
* Its pull-up is a 25 nA PMOS unit behind a switch, so the slow SENSE edge
* draws no more than that. The minimum NMOS passes 25 nA with SENSE near
* 0.2 V, early on the SENSE edge.
XMG1 DONE_B SENSE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMG2 HOLD VBP VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG3 DONE_B SENSE HOLD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
* precharge while START is low, minimum
XMG4 DONE_B START VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* output, minimum: one gate input of load
XMO1 DONE DONE_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMO2 DONE DONE_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

.ends monostable_timer


.subckt monostable_inverter Y A VDD VSS wp=0.15u wn=0.15u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends monostable_inverter


* minimum devices throughout: every load is a few gates
.subckt monostable_nand2 Y A B VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMPB Y B VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNA Y A MID VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNB MID B VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends monostable_nand2


.subckt monostable_nand3 Y A B C VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMPB Y B VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMPC Y C VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNA Y A MID1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNB MID1 B MID2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNC MID2 C VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends monostable_nand3


.subckt monostable_nor2 Y A B VDD VSS
XMPA MID A VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMPB Y B MID VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends monostable_nor2
