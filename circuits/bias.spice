* Bias generator

.subckt bias VDD VSS IBIAS VBP VBPC VBN VBNC VBC VBPE VBNE

* reference
* NMOS unit: 100 nA at VBN
XMR1 VBN VBN VSS VSS sg13_lv_nmos w=1u l=2u
* a second unit lifts the IBIAS pin one VGS above VBN
XMR2 IBIAS IBIAS VBN VSS sg13_lv_nmos w=1u l=2u

* VBP
* PMOS unit: 25 nA at VBP
XMP1 VBP VBP VDD VDD sg13_lv_pmos w=1u l=2u
* four NMOS units in series sink 25 nA
XMN1 VBP VBN SP1 VSS sg13_lv_nmos w=1u l=2u
XMN2 SP1 VBN SP2 VSS sg13_lv_nmos w=1u l=2u
XMN3 SP2 VBN SP3 VSS sg13_lv_nmos w=1u l=2u
XMN4 SP3 VBN VSS VSS sg13_lv_nmos w=1u l=2u

* VBPC
* narrow long diode at 12.5 nA leaves about 0.12 V across the CTIA mirror
XMP2 VBPC VBPC VDD VDD sg13_lv_pmos w=0.15u l=10u
* eight NMOS units in series sink 12.5 nA
XMN5 VBPC VBN SC1 VSS sg13_lv_nmos w=1u l=2u
XMN6 SC1 VBN SC2 VSS sg13_lv_nmos w=1u l=2u
XMN7 SC2 VBN SC3 VSS sg13_lv_nmos w=1u l=2u
XMN8 SC3 VBN SC4 VSS sg13_lv_nmos w=1u l=2u
XMN9 SC4 VBN SC5 VSS sg13_lv_nmos w=1u l=2u
XMN10 SC5 VBN SC6 VSS sg13_lv_nmos w=1u l=2u
XMN11 SC6 VBN SC7 VSS sg13_lv_nmos w=1u l=2u
XMN12 SC7 VBN VSS VSS sg13_lv_nmos w=1u l=2u

* VBNC
* two PMOS units in series source 12.5 nA
XMP3 SN1 VBP VDD VDD sg13_lv_pmos w=1u l=2u
XMP4 VBNC VBP SN1 VDD sg13_lv_pmos w=1u l=2u
* Self-cascode replica of the CTIA NMOS cascode. The weak lower device holds
* the fold nodes about 0.14 V above VSS at every corner.
XMN13 VBNC VBNC SN2 VSS sg13_hv_nmos w=2u l=4u
XMN14 SN2 VBNC VSS VSS sg13_hv_nmos w=0.15u l=16u

* VBC
* three PMOS units in series source 8.3 nA
XMP5 SB1 VBP VDD VDD sg13_lv_pmos w=1u l=2u
XMP6 SB2 VBP SB1 VDD sg13_lv_pmos w=1u l=2u
XMP7 VBC VBP SB2 VDD sg13_lv_pmos w=1u l=2u
* two thick-oxide diodes: about 0.98 V at tt
XMN15 VBC VBC SB3 VSS sg13_hv_nmos w=6u l=0.5u
XMN16 SB3 SB3 VSS VSS sg13_hv_nmos w=6u l=0.5u

* event path lines
* The comparator and the monostable get lines of their own, so that the
* kicks of each dump on their gates never reach the CTIA's tail and sinks.
* VBPE sets every timer of the monostable, so its diode and its sink are
* arrays of 16 units each, about 0.4 and 0.7 mV of offset
* diode: four strings of four PMOS units, 25 nA in all
XMP8A1 DE11 VBPE VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8A2 DE12 VBPE DE11 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8A3 DE13 VBPE DE12 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8A4 VBPE VBPE DE13 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8B1 DE21 VBPE VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8B2 DE22 VBPE DE21 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8B3 DE23 VBPE DE22 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8B4 VBPE VBPE DE23 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8C1 DE31 VBPE VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8C2 DE32 VBPE DE31 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8C3 DE33 VBPE DE32 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8C4 VBPE VBPE DE33 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8D1 DE41 VBPE VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8D2 DE42 VBPE DE41 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8D3 DE43 VBPE DE42 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP8D4 VBPE VBPE DE43 VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sink: two strings of eight NMOS units at VBN, 25 nA in all
XMN17A1 VBPE VBN SE11 VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17A2 SE11 VBN SE12 VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17A3 SE12 VBN SE13 VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17A4 SE13 VBN SE14 VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17A5 SE14 VBN SE15 VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17A6 SE15 VBN SE16 VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17A7 SE16 VBN SE17 VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17A8 SE17 VBN VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17B1 VBPE VBN SE21 VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17B2 SE21 VBN SE22 VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17B3 SE22 VBN SE23 VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17B4 SE23 VBN SE24 VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17B5 SE24 VBN SE25 VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17B6 SE25 VBN SE26 VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17B7 SE26 VBN SE27 VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN17B8 SE27 VBN VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* NMOS: four units in series at 25 nA, a unit's current density at VBN
XMP9 VBNE VBP VDD VDD sg13_lv_pmos w=1u l=2u
XMN21 VBNE VBNE SN3 VSS sg13_lv_nmos w=1u l=2u
XMN22 SN3 VBNE SN4 VSS sg13_lv_nmos w=1u l=2u
XMN23 SN4 VBNE SN5 VSS sg13_lv_nmos w=1u l=2u
XMN24 SN5 VBNE VSS VSS sg13_lv_nmos w=1u l=2u
* VBPE sets every timer, and the gates of its units kick it at each dump
* while a train of dumps leaves it no time to recover, so it takes 400 fF;
* 200 fF holds VBNE's kicks near a millivolt
XCBPE VBPE VDD cap_cmim w=16.3u l=16.3u
XCBNE VBNE VSS cap_cmim w=11.5u l=11.5u

.ends bias
