# Drawn loads on the event path

The event path was sized on the schematic with estimated wire: 1.5 fF on the pulse ramp, 1 fF on the recovery ramp, 2 fF on COMP, and only the reset switches' gates on PHI_D and PHI_A. The channel's extraction (signoff/channel.toml, the floorplan of 100 x 96.97 um) gives more:

| Net | Estimated (fF) | Extracted wiring (fF) |
|---|---|---|
| Pulse ramp | 1.5 | 3.92 |
| Recovery ramp | 1 | 4.97 |
| COMP | 2 | 4.74 |
| PHI_D | switch gates only | 21.65 |
| PHI_A | switch gates only | 24.44 |
| EVENT | 3 | 3.04 |
| IN, OUT, N | 25, 17, 8 | 41.04, 35.72, 12.46 |

Most of the phase lines' load is the core's own route: the lines run about 47 um at the core's foot, between the VSS rail and a VSS track and under Chold's VSS plate, from the monostable at the east end to the reset switches beside IN at the west end.

The extracted values were put on the schematic event path as capacitors to ground (a copy of benches/event_channel.inc, event_path at tt, with the configuration's four mismatch samples). Each phase line now takes about 28 fC from VDDE at every event, and the ramps are slower:

| Figure | Estimated wire | Extracted loads |
|---|---|---|
| event_charge | 0.134 pC | 0.206 to 0.208 pC (limit 0.15) |
| Pulse | 443.7 ns | 474 to 523 ns |
| Overload pulse | 470.7 ns | 499 to 548 ns |
| Recovery | 676 ns | 775 to 923 ns |
| Phase gap | 15.1 ns | 15.5 to 20.1 ns |

The nominal run stopped at 99.7 us with "timestep too small" (trouble with node ibias), and the four samples ran. So the event path is not yet ready to be simulated from the channel's extraction. The fix has two parts. The phase lines must be shorter or lighter (for example on a higher metal with the shields further away), since the 0.15 pC row leaves about 16 fC for their wiring. The pulse ramp's capacitor must shrink by the extra wiring, about 2.4 fF, so that the pulse keeps its centre. The recovery ramp's capacitor is already the smallest MIM that takes a TopVia1, so its time will be set by its wiring. Both stand in signoff/pending (channel_leaf and ramp_wiring).
