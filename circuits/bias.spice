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
* PMOS unit: 25 nA at VBPE, from four NMOS units in series at VBN
XMP8 VBPE VBPE VDD VDD sg13_lv_pmos w=1u l=2u
XMN17 VBPE VBN SE1 VSS sg13_lv_nmos w=1u l=2u
XMN18 SE1 VBN SE2 VSS sg13_lv_nmos w=1u l=2u
XMN19 SE2 VBN SE3 VSS sg13_lv_nmos w=1u l=2u
XMN20 SE3 VBN VSS VSS sg13_lv_nmos w=1u l=2u
* NMOS: four units in series at 25 nA, a unit's current density at VBN
XMP9 VBNE VBP VDD VDD sg13_lv_pmos w=1u l=2u
XMN21 VBNE VBNE SN3 VSS sg13_lv_nmos w=1u l=2u
XMN22 SN3 VBNE SN4 VSS sg13_lv_nmos w=1u l=2u
XMN23 SN4 VBNE SN5 VSS sg13_lv_nmos w=1u l=2u
XMN24 SN5 VBNE VSS VSS sg13_lv_nmos w=1u l=2u
* 200 fF on each holds a kick near a millivolt
XCBPE VBPE VDD cap_cmim w=11.5u l=11.5u
XCBNE VBNE VSS cap_cmim w=11.5u l=11.5u

.ends bias
