# Wiring on the timer ramps

The timers' ramps are small: 6.3 fF of MIM on the pulse ramp and 2.2 fF on the recovery ramp, by area at 1.5 fF/um2, with the detectors' gates. The event benches estimate their wiring at 1.5 and 1 fF. Each ramp now lies on one trunk that takes its units, its reset device, its detectors' gates and the TopVia1 under its capacitor's tab, with free tracks beside it over its length.

| Ramp | First cut, routed (fF) | Routed with quiet tracks (fF) | Hand-wired (fF) |
|---|---|---|---|
| PULSE_RAMP | 9.66 | 7.42 | 4.17 |
| Recovery ramp | 12.27 | 5.12 | 6.09 |

The routed columns are of the previous circuit, whose detectors had shorter gates. The hand-wired figures are the sums of the C lines on each ramp in the extracted monostable, and the channel adds nothing to them.

Two layouts built without the ramps' wires, and without the wire from each capacitor's tab, show where the hand-wired figures come from.

| Part | Pulse ramp (fF) | Recovery ramp (fF) |
|---|---|---|
| Device terminals and their Metal1: gate pads, string ends, the recovery gates' Metal1 bridges | 1.61 | 2.95 |
| Tab, Metal5 island and via stack of the capacitor | 1.02 | 0.96 |
| Trunk and stubs | 1.54 | 2.18 |
| Total | 4.17 | 6.09 |

The device terminals dominate the recovery ramp. Three of its gates are 0.15 um wide and 2 um long (the recovery detector's NMOS and both detectors' PMOS), and the generator runs a contact bar of poly and Metal1 along the whole length of each, over the well or the substrate. The tab costs about 1 fF whatever its length: a tab 0.9 um long instead of 1.6 um moved the island closer to the VSS plate and saved nothing. Neither ramp meets the 3 and 2 fF aimed at, so the event timing must be checked again with these loads.
