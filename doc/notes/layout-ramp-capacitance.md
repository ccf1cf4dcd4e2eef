# Wiring on the timer ramps

The timers' ramps are small: 6.3 fF of MIM on the pulse ramp and 2.2 fF on the recovery ramp, by area at 1.5 fF/um2, with the detectors' gates. The event benches estimate their wiring at 1.5 and 1 fF. In the hand-wired monostable each ramp has one short trunk, with free tracks beside it, that takes one stub from each row and the via stack under its capacitor's tab. The terminals of each row are joined on Metal1 first: the ends of pulse strings A and B and the detector's PMOS gate on a comb under row 2, string C's end and the reset device's drain on a jumper, the recovery string's end and the two detectors' PMOS gates on a bridge over row 3, and the reset device's drain and the two detectors' NMOS gates on a bridge under row 4.

| Ramp | First cut, routed (fF) | Routed with quiet tracks (fF) | Hand-wired, one stub a terminal (fF) | Hand-wired, Metal1 joins (fF) |
|---|---|---|---|---|
| PULSE_RAMP | 9.66 | 7.42 | 4.17 | 3.92 |
| Recovery ramp | 12.27 | 5.12 | 6.09 | 4.96 |

The routed columns are of the previous circuit, whose detectors had shorter gates. The figures are the sums of the C lines on each ramp in the extracted monostable, and the channel adds nothing to them.

Two layouts built without the ramps' trunks, and without the wire from each capacitor's tab, show where the figures come from.

| Part | Pulse ramp (fF) | Recovery ramp (fF) |
|---|---|---|
| Device terminals with their Metal1 joins | 1.89 | 3.34 |
| Tab, Metal5 island and via stack of the capacitor | 1.01 | 0.96 |
| Trunk and stubs | 1.02 | 0.66 |
| Total | 3.92 | 4.96 |

The device terminals dominate the recovery ramp. Three of its gates are 0.15 um wide and 2 um long (the recovery detector's NMOS and both detectors' PMOS), and the generator runs a contact bar of poly and Metal1 along the whole length of each, over the well or the substrate. Bare, these gates and the string's end carry 2.95 fF. The tab costs about 1 fF whatever its length: a tab 0.9 um long instead of 1.6 um moved the island closer to the VSS plate and saved nothing. Neither ramp meets the 3 and 2 fF aimed at, so the event timing must be checked again with these loads.
