* Event comparator

.subckt comparator VDD VSS INP INN OUTC VBN VBP SUB

* tail
* two PMOS units as fingers, 50 nA
XMT TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair
* PMOS pair in weak inversion at 25 nA each; INP sits on the diode side, so
* the high-gain node does not multiply its gate-drain capacitance
XM1 DIODE INP TAIL TAIL sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 FIRST INN TAIL TAIL sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror load
* l=1u for output resistance on FIRST and for matching
XM3 DIODE DIODE VSS SUB sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 FIRST DIODE VSS SUB sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage
* FIRST idles low, so this stage draws nothing until INP passes INN
XM6 SECOND FIRST VSS SUB sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* one PMOS unit, 25 nA pull-up
XM7 SECOND VBP VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output stage
* SECOND moves at tens of nanoamperes in both directions. Two thick-oxide
* inverters, which meet in weak inversion at 1.2 V, turn each of its
* crossings into one edge of a few nanoseconds, and a minimum inverter
* drives COMP, so the gate that COMP feeds cannot kick it by more than a
* few millivolts.
XH THIRD THIRD_B SECOND VDD VSS SUB comparator_detector
XMOP OUTC THIRD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMON OUTC THIRD VSS SUB sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

.ends comparator


* Two thick-oxide inverters, THIRD falling as SECOND falls; the first is
* l=1u to halve its current while SECOND crosses
.subckt comparator_detector Y Y_B A VDD VSS SUB
XMN1 Y_B A VSS SUB sg13_hv_nmos w=0.3u l=1u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP1 Y_B A VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMN2 Y Y_B VSS SUB sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP2 Y Y_B VDD VDD sg13_hv_pmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
.ends comparator_detector
