* Charge integrator

.subckt ctia VDD VSS IN OUT VREF AZ AZ_B CLR CLR_B N NG VBP VBPC VBNC

* N and NG are one net in the core, apart here only to break the loop

* input pair
* tail: 24 PMOS units as 1 um fingers, 600 nA (a single 24 um device carries a third of that)
XMT TAIL VBP VDD VDD sg13_lv_pmos w=24u l=2u ng=24
* Thick oxide, so the gate on N does not tunnel (a thin-oxide pair leaks
* 0.7 pA into C_AZ). Wide for weak inversion.
* Each side is split into two 10 um halves of 150 nA. The A halves feed the
* fold nodes and the B halves feed diodes whose mirrors sink twice their
* current from the other side's fold node, so Gm is three halves' gm
* (10 uS at tt against 6.5 uS for the plain fold) and IN sags less while
* the input ramps.
XMI1A FOLDL VREF TAIL TAIL sg13_hv_pmos w=10u l=0.45u
XMI1B DIODEL VREF TAIL TAIL sg13_hv_pmos w=10u l=0.45u
XMI2A FOLDR NG TAIL TAIL sg13_hv_pmos w=10u l=0.45u
XMI2B DIODER NG TAIL TAIL sg13_hv_pmos w=10u l=0.45u

* recycling mirrors, 1 to 2
* Small thin-oxide gates put the mirror pole near 15 MHz, well above the
* 4.5 MHz loop crossover. The diodes sit near 0.25 V, close to the fold
* nodes, so the ratio holds without a stack.
XMD1 DIODEL DIODEL VSS VSS sg13_lv_nmos w=1u l=1u
XMK1 FOLDR DIODEL VSS VSS sg13_lv_nmos w=2u l=1u
XMD2 DIODER DIODER VSS VSS sg13_lv_nmos w=1u l=1u
XMK2 FOLDL DIODER VSS VSS sg13_lv_nmos w=2u l=1u

* NMOS cascodes
* thick oxide and long: Early voltage about 10 V, sets the DC gain; each
* carries the recycled 150 nA, and 2.5 times the old width for 2.5 times
* the old 60 nA keeps the bias replica's current density, so the fold
* nodes stay near 0.14 V
XMC1 MIRROR VBNC FOLDL VSS sg13_hv_nmos w=5u l=4u
XMC2 OUT VBNC FOLDR VSS sg13_hv_nmos w=5u l=4u

* PMOS cascode mirror
* cascodes at the old current density, for the 0.12 V across the mirror
XMC3 MIRROR VBPC TOPL VDD sg13_lv_pmos w=5u l=0.5u
XMC4 OUT VBPC TOPR VDD sg13_lv_pmos w=5u l=0.5u
* mirror: short small gates keep its pole above 10 MHz; C_AZ stores its offset
XMM1 TOPL MIRROR VDD VDD sg13_lv_pmos w=1.25u l=0.5u
XMM2 TOPR MIRROR VDD VDD sg13_lv_pmos w=1.25u l=0.5u

* integration capacitor
* 100 fF: two units matching Creset
XCI1 OUT IN cap_cmim w=5.77u l=5.77u
XCI2 OUT IN cap_cmim w=5.77u l=5.77u

* offset storage
* 1 pF: about 40 times the 25 fF of gate, switch and wire on N
XCAZ N IN cap_cmim w=25.8u l=25.8u

* auto-zero switches
* Use a T switch from OUT to N. While it is open the middle node sits at VREF,
* so the side facing N has no voltage across it and does not leak. N gets no
* dummy, because a thin-oxide gate held at VDD tunnels about 1 pA at 70 C.
* outer switch: OUT side, leakage goes to VREF
XSN1 OUT AZ MID VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
* minimum size: its 0.1 fC of channel charge shifts IN by 0.1 mV
XSN2 MID AZ N VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
* holds the middle node at VREF in acquisition
XSN3 MID AZ_B VREF VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
* IN to VREF: same size as the switch on N, equal charge
XSI IN AZ VREF VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* hold clear
* A T switch across Cint empties it at hold while C_AZ keeps the one offset
* sample of the reset, so the OTA as a follower returns IN to its level of
* the write. The middle node sits at VREF while CLR is low, so neither side
* leaks across Cint in acquisition.
XSC1 OUT CLR CMID VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XSC2 CMID CLR IN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XSC3 CMID CLR_B VREF VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

.ends ctia
