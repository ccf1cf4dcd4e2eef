* Dump monostable

.subckt monostable VDD VSS COMP DUMP_EN PHI_D PHI_A EVENT VBN VBP

* Every state of this block is the level of a ramp that a bias unit charges,
* and every loop passes through one of them. The gates between the ramps
* hold no latch, so a Newton step of ngspice cannot settle into a state
* that the circuit could not reach in that step.

* trigger
XRD RECOVERED RECOVERING VDD VSS monostable_inverter
XFIRE FIRE_B COMP DUMP_EN RECOVERED VDD VSS monostable_nand3
XFIREI FIRE FIRE_B VDD VSS monostable_inverter

* pulse timer
XPULSE VDD VSS FIRE PULSE_LOW PULSE_RAMP VBP monostable_pulse_timer

* pulse state
* ACTIVE lasts from the release of the pulse ramp to its time-out, BUSY
* from the trigger to the time-out. The recovery ramp, pulled low by BUSY,
* holds both once COMP has fallen.
XACTIVE ACTIVE_B PULSE_LOW RECOVERING VDD VSS monostable_nand2
XACTIVEI ACTIVE ACTIVE_B VDD VSS monostable_inverter
XBUSY BUSY FIRE_B ACTIVE_B VDD VSS monostable_nand2

* recovery timer
XRECOVER VDD VSS BUSY RECOVERING VBN VBP monostable_recovery_timer

* phase timer
* Its ramp is pulled down at 100 nA once BUSY rises, so PHI_D waits about
* 10 ns after PHI_A has fallen, and it climbs again at 6.25 nA after the
* pulse, so PHI_A returns about 180 ns after PHI_D has fallen.
XWAIT VDD VSS BUSY WAIT_B VBN VBP monostable_phase_timer

* phases and event
XDGATE D_B ACTIVE DUMP_EN WAIT_B VDD VSS monostable_nand3
* about 4 fF of switch gate on each phase
XD PHI_D D_B VDD VSS monostable_inverter wp=0.3u
XA PHI_A BUSY WAIT_B VDD VSS monostable_nor2 wp=0.3u
* one sg13g2_buf_1 input
XE EVENT D_B VDD VSS monostable_inverter wp=0.3u

.ends monostable


* Ramp timers. Each ramp is charged by PMOS units in series straight from its
* drain, with no switch whose far side would wait at VDD and share its
* charge with the ramp when the timer starts. A timer rests timed out with
* its ramp at VDD, where the units carry no current. While a timer is held
* in reset the units feed its reset device. Fewer units in series would cost
* that current for the whole dump, and a larger ramp its charge at VDD.

.subckt monostable_pulse_timer VDD VSS RESET DONE_B RAMP VBP
* eight PMOS units in series, 3.1 nA
XMU1 MID1 VBP VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU2 MID2 VBP MID1 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3 MID3 VBP MID2 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4 MID4 VBP MID3 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU5 MID5 VBP MID4 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU6 MID6 VBP MID5 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU7 MID7 VBP MID6 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU8 RAMP VBP MID7 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reset while the trigger lasts, minimum: it empties the ramp in a nanosecond
XMR RAMP RESET VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
* detector, l=1u: its gate, about 2.3 fF, is most of the ramp capacitance
XH1 X1 RAMP VDD VSS monostable_detector l=1u w=0.3u
XH2 X2 X1 VDD VSS monostable_detector
XH3 DONE_B X2 VDD VSS monostable_detector
.ends monostable_pulse_timer


.subckt monostable_recovery_timer VDD VSS RESET DONE_B VBN VBP
* eight PMOS units in series, 3.1 nA
XMU1 MID1 VBP VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU2 MID2 VBP MID1 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3 MID3 VBP MID2 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4 MID4 VBP MID3 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU5 MID5 VBP MID4 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU6 MID6 VBP MID5 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU7 MID7 VBP MID6 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU8 RAMP VBP MID7 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Reset through two NMOS units, 200 nA. The reset takes about 8 ns, so the
* loop through this ramp cannot close within one solver step.
XMR RAMP RESET SINK VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMK SINK VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* detector, l=0.7u: its gate sets a recovery of about 400 ns
XH1 X1 RAMP VDD VSS monostable_detector l=0.7u
XH2 X2 X1 VDD VSS monostable_detector
XH3 DONE_B X2 VDD VSS monostable_detector
.ends monostable_recovery_timer


.subckt monostable_phase_timer VDD VSS RESET DONE_B VBN VBP
* four PMOS units in series, 6.25 nA
XMU1 MID1 VBP VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU2 MID2 VBP MID1 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3 MID3 VBP MID2 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4 RAMP VBP MID3 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reset through one NMOS unit, 100 nA
XMR RAMP RESET SINK VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMK SINK VBN VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XH1 X1 RAMP VDD VSS monostable_detector
XH2 X2 X1 VDD VSS monostable_detector
XH3 DONE_B X2 VDD VSS monostable_detector
.ends monostable_phase_timer


* Thick-oxide inverter. At 1.2 V its devices meet in weak inversion, so at
* most 50 nA flows through it at tt (0.66 uA at ff_hot) while a slow ramp
* crosses it, and its threshold stays near VDD/2 at every corner. Three in
* a row turn a ramp of a few volts a microsecond into a nanosecond edge.
.subckt monostable_detector Y A VDD VSS l=0.45u w=0.15u
XMP Y A VDD VDD sg13_hv_pmos w={w} l={l}
XMN Y A VSS VSS sg13_hv_nmos w={w} l={l}
.ends monostable_detector


* minimum logic: every input here has a fast edge
.subckt monostable_inverter Y A VDD VSS wp=0.15u wn=0.15u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends monostable_inverter


.subckt monostable_nor2 Y A B VDD VSS wp=0.15u
XMPA MID A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB Y B MID VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends monostable_nor2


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
