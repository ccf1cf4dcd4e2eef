* Dump monostable

.subckt monostable VDD VSS COMP DUMP_EN PHI_D PHI_A EVENT VBN VBP SUB

* Every state of this block is the level of a ramp that a bias unit charges,
* and every loop passes through one of them, so no Newton step can settle
* it in a state the circuit could not reach in that step. The gates that
* read the detectors are thick-oxide, because a detector's edge takes a few
* nanoseconds and a minimum thin-oxide gate would conduct microamperes
* while it crosses.

* trigger
XFIRE FIRE_B COMP DUMP_EN RECOVERED VDD VSS SUB monostable_detector_nand3
XFIREI FIRE FIRE_B VDD VSS SUB monostable_inverter

* pulse timer
XPULSE VDD VSS FIRE PULSE_DONE PULSE_RAMP VBP SUB monostable_pulse_timer

* pulse state
* ACTIVE lasts from the end of the trigger to the time-out, BUSY from the
* trigger to the time-out. The recovery ramp, pulled low by BUSY, holds
* both once COMP has fallen.
XACTIVE ACTIVE PULSE_DONE RECOVERED VDD VSS SUB monostable_detector_nor2
XBUSY BUSY PULSE_DONE RECOVERED FIRE_B VDD VSS SUB monostable_detector_oai21

* recovery timer
* Its ramp is pulled down once BUSY rises and climbs again after the pulse.
* A second detector with a lower trip point marks the phase wait on the same
* ramp: PHI_D waits about 15 ns after PHI_A has fallen, and PHI_A returns
* about 500 ns after PHI_D has fallen, about 170 ns before the trigger is
* armed again.
XRECOVER VDD VSS BUSY RECOVERED WAITED VBN VBP SUB monostable_recovery_timer
XWAITI WAIT_B WAITED VDD VSS SUB monostable_detector_inverter

* phases and event
XDGATE D_B ACTIVE DUMP_EN WAIT_B VDD VSS SUB monostable_nand3
* about 4 fF of switch gate on each phase
XD PHI_D D_B VDD VSS SUB monostable_inverter wp=0.3u
XA PHI_A BUSY WAIT_B VDD VSS SUB monostable_nor2 wp=0.3u
* one sg13g2_buf_1 input
XE EVENT D_B VDD VSS SUB monostable_inverter wp=0.3u

.ends monostable


* Ramp timers. Each ramp is a cap_cmim of its own, charged from VDD by VBP
* units straight into the ramp, with no switch whose far side would wait at
* VDD and share its charge with the ramp when the timer starts. A
* timer rests timed out with its ramp at VDD, where the source carries no
* current. While a timer is held in reset its source feeds the reset sink,
* which is scaled with the ramp so that each reset keeps its time.

.subckt monostable_pulse_timer VDD VSS RESET DONE RAMP VBP SUB
* 18.75 nA: three strings of four VBP units, 12 units for matching
XMUA1 MID11 VBP VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUA2 MID12 VBP MID11 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUA3 MID13 VBP MID12 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUA4 RAMP VBP MID13 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUB1 MID21 VBP VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUB2 MID22 VBP MID21 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUB3 MID23 VBP MID22 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUB4 RAMP VBP MID23 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUC1 MID31 VBP VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUC2 MID32 VBP MID31 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUC3 MID33 VBP MID32 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUC4 RAMP VBP MID33 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 6.6 fF, about two thirds of the ramp with the detector's gate and wire
XC RAMP VSS cap_cmim w=2.05u l=2.05u
* Reset while the trigger lasts, minimum: it empties the ramp in about
* 2 ns, gently enough that the units' gates kick VBP by a few millivolts.
XMR RAMP RESET VSS SUB sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
* PMOS-led detector: its trip point, near 0.7 V, falls at the slow corner
* where the cmim is largest, and its share of the ramp's spread over the
* corners is a fifth smaller than an NMOS-led one's
XH DONE DONE_B RAMP VDD VSS SUB monostable_detector wn=0.15u l=2u wp=0.6u lp=0.45u
.ends monostable_pulse_timer


.subckt monostable_recovery_timer VDD VSS RESET DONE WAITED VBN VBP SUB
* 12.5 nA, two VBP units in series: the recovery only has to outlast the
* comparator's fall delay, and the units feed the sink through the dump
XMU1 MID VBP VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU2 RAMP VBP MID VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2.3 fF, about a third of the ramp with both detectors' gates
XC RAMP VSS cap_cmim w=1.2u l=1.2u
* Sink of 400 nA, four VBN units: it takes the ramp below the recovery
* detector in about 10 ns and below the phase detector in about 20 ns, so
* no loop through this ramp can close within one step.
XMR RAMP RESET SINK SUB sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMK SINK VBN VSS SUB sg13_lv_nmos w=4u l=2u ng=4 as=0.68p ad=0.68p ps=8.68u pd=8.68u
XH DONE DONE_B RAMP VDD VSS SUB monostable_detector wn=0.15u l=2u
* phase detector: a strong first NMOS trips about 100 mV lower at tt
XHW WAITED WAITED_B RAMP VDD VSS SUB monostable_detector wn=1.5u l=0.45u
.ends monostable_recovery_timer


* Ramp detector: two thick-oxide inverters. At 1.2 V their devices meet in
* weak inversion, so neither stage draws more than tens of nanoamperes at
* tt while a slow ramp crosses, and the second turns the first stage's slow
* swing into one edge of a few nanoseconds for the minimum logic.
.subckt monostable_detector DONE DONE_B A VDD VSS SUB wn=0.3u l=1u wp=0.15u lp=2u
* First stage. The NMOS sets the rising trip point and its mismatch. The
* PMOS is weak, because it conducts into the NMOS for as long as the ramp
* climbs on from the trip point towards VDD.
XMN1 DONE_B A VSS SUB sg13_hv_nmos w={wn} l={l} as={wn*0.4u} ad={wn*0.4u} ps={2*(wn+0.4u)} pd={2*(wn+0.4u)}
XMP1 DONE_B A VDD VDD sg13_hv_pmos w={wp} l={lp} as={wp*0.4u} ad={wp*0.4u} ps={2*(wp+0.4u)} pd={2*(wp+0.4u)}
* second stage drives two or three minimum gates
XMN2 DONE DONE_B VSS SUB sg13_hv_nmos w=0.15u l=0.45u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMP2 DONE DONE_B VDD VDD sg13_hv_pmos w=0.15u l=0.45u as=0.06p ad=0.06p ps=1.1u pd=1.1u
.ends monostable_detector


* Thick-oxide gates for the detectors' outputs. At 1.2 V their devices meet
* in weak inversion, so a slow input draws tens of nanoamperes, and with a
* full input they switch their few femtofarads in about a nanosecond.
.subckt monostable_detector_inverter Y A VDD VSS SUB
XMP Y A VDD VDD sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMN Y A VSS SUB sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
.ends monostable_detector_inverter


.subckt monostable_detector_nor2 Y A B VDD VSS SUB
XMPA MID A VDD VDD sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMPB Y B MID VDD sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMNA Y A VSS SUB sg13_hv_nmos w=0.15u l=0.45u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMNB Y B VSS SUB sg13_hv_nmos w=0.15u l=0.45u as=0.06p ad=0.06p ps=1.1u pd=1.1u
.ends monostable_detector_nor2


* Y = not ((A1 or A2) and B)
.subckt monostable_detector_oai21 Y A1 A2 B VDD VSS SUB
XMPA1 MIDP A1 VDD VDD sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMPA2 Y A2 MIDP VDD sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMPB Y B VDD VDD sg13_hv_pmos w=0.15u l=0.45u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMNA1 Y A1 MIDN SUB sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMNA2 Y A2 MIDN SUB sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMNB MIDN B VSS SUB sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
.ends monostable_detector_oai21


.subckt monostable_detector_nand3 Y A B C VDD VSS SUB
XMPA Y A VDD VDD sg13_hv_pmos w=0.15u l=0.45u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMPB Y B VDD VDD sg13_hv_pmos w=0.15u l=0.45u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMPC Y C VDD VDD sg13_hv_pmos w=0.15u l=0.45u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMNA Y A MID1 SUB sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMNB MID1 B MID2 SUB sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMNC MID2 C VSS SUB sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
.ends monostable_detector_nand3


* minimum logic: every input here has a fast edge
.subckt monostable_inverter Y A VDD VSS SUB wp=0.15u wn=0.15u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMN Y A VSS SUB sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends monostable_inverter


.subckt monostable_nor2 Y A B VDD VSS SUB wp=0.15u
XMPA MID A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB Y B MID VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMNA Y A VSS SUB sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNB Y B VSS SUB sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends monostable_nor2




.subckt monostable_nand3 Y A B C VDD VSS SUB
XMPA Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMPB Y B VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMPC Y C VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNA Y A MID1 SUB sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNB MID1 B MID2 SUB sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNC MID2 C VSS SUB sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends monostable_nand3
