* Event comparator

.subckt comparator VDD VSS INP INN OUTC VBN VBP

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
XM3 DIODE DIODE VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 FIRST DIODE VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage
* FIRST idles low, so this stage draws nothing until INP passes INN
XM6 SECOND FIRST VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* one PMOS unit, 25 nA pull-up
XM7 SECOND VBP VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output stage
* SECOND moves at tens of nanoamperes. Thick-oxide inverters meet in weak
* inversion at 1.2 V, so at most 50 nA flows through each at tt while its
* input crosses, and three of them sharpen the edge to about a nanosecond
* for the monostable's minimum gate. The first is l=1u to halve that.
XH1 THIRD SECOND VDD VSS comparator_detector l=1u w=0.3u
XH2 FOURTH THIRD VDD VSS comparator_detector
XH3 OUTC FOURTH VDD VSS comparator_detector

.ends comparator


.subckt comparator_detector Y A VDD VSS l=0.45u w=0.15u
XMP Y A VDD VDD sg13_hv_pmos w={w} l={l}
XMN Y A VSS VSS sg13_hv_nmos w={w} l={l}
.ends comparator_detector
