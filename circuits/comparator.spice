* Event comparator

.subckt comparator VDD VSS INP INN OUTC VBN VBP

* tail
* two PMOS units, 50 nA
XMT TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair
* PMOS pair in weak inversion at 25 nA each; INP sits on the diode side, so
* the high-gain node does not multiply its gate-drain capacitance
XM1 DIODE INP TAIL TAIL sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 FIRST INN TAIL TAIL sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror load
* l=1u for output resistance on FIRST and for matching
XM3 DIODE DIODE VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 FIRST DIODE VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage
* FIRST idles low, so this stage draws nothing until INP passes INN
XM6 SECOND FIRST VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* one PMOS unit, 25 nA pull-up
XM7 SECOND VBP VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* starved inverter
* The rising edge of SECOND is slow, so the pull-down is held to one NMOS
* unit, 100 nA, which bounds the current through this stage while it crosses.
* The falling edge is fast and needs no limit.
XM9 THIRD SECOND VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XM10 THIRD SECOND STARVED VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XM11 STARVED VBN VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffer
* long channel on the first gate keeps its through current low on a slow edge
XM12 FOURTH THIRD VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XM13 FOURTH THIRD VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u
* minimum inverter, drives the monostable input
XM14 OUTC FOURTH VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XM15 OUTC FOURTH VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

.ends comparator
