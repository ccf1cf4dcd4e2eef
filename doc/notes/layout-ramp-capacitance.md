# Wiring on the timer ramps

The timers' ramps are small: 7 fF of MIM on the pulse ramp and 2.3 fF on the recovery ramp, with the detectors' gates. The first routed monostable added far more wiring than the event bench's estimates (1.5 and 1 fF).

| Ramp | First cut (fF) | One trunk (fF) | Quiet tracks (fF) |
|---|---|---|---|
| PULSE_RAMP | 9.66 | 10.26 | 7.42 |
| recovery ramp | 12.27 | 7.41 | 5.12 |

In the first cut each ramp ran in three channels joined by a Metal4 column across a row, because the timer units and the reset device sent their contacts one way and the detectors' gates the other. The recovery ramp now lies on one trunk in channel 1: its units are turned upright and its reset device and sink flipped, so their contacts meet the detectors' gates there. The pulse units are turned so that their ramp ends meet the reset device in channel 3, and only the detector's gates are a short column away. The pulse ramp's trunk then ran between the long VDD and VSS trunks of channel 3, so it gained 0.6 fF. The ramps are now also routed as quiet nets, with the tracks beside them kept free, which costs 2.2 um of height.

The rest is mostly inherent in the floorplan. The pulse timer's three strings sit side by side in one 31 um row, so their ramp ends span about 10 um. The figures are the sums of the C lines on each ramp in `build/extracted/monostable.spice`.
