# Charge per event with drawn ramps and estimated wire

The first revised event path (three timers, each with a cap_cmim of 4 to 7 fF, and detectors with keepers) took 0.205 pC an event from the comparator's and monostable's sources at 5 nA and tt, against the 0.15 pC row. The old monostable took 0.072 pC, but its benches carried no wire on its inner nets.

## Where the charge went

A copy of the event_path deck integrated the drain current of every PMOS on the event path's rails over one 5 nA period (127.5 to 130.5 us). The figures below are from that count and from runs with the estimated wire removed.

| Share | Charge per event |
|---|---|
| Estimated wire on the inner nets | 49 fC of the monostable's 154, 9 fC of the comparator's |
| Ramps and the sinks' feed during the dump | 35 to 40 fC |
| First-stage PMOS of each detector, conducting while its ramp climbs on from the trip point to VDD | 9 to 13 fC per detector |
| Minimum thin-oxide gates driven by a detector's edge of a few nanoseconds | 5 to 13 fC per gate, most of it crowbar (the phase inverter alone took 13 fC) |
| Keepers | about 8 fC |

## Fixes, in order

| Change | Charge per event at tt |
|---|---|
| First revision | 0.205 pC |
| Phase wait moved onto the recovery ramp as a second detector with a lower trip point, so one ramp, one sink and one detector fewer | 0.178 pC |
| Wire estimate kept to the inner nets (the ports PHI_D, PHI_A, EVENT, VBPE and VBNE come with the channel's extraction) and a smaller recovery ramp | 0.159 pC |
| Weak first-stage PMOS in every monostable detector (w=0.15u, l=2u) | 0.152 pC |
| Keepers removed (event-detector-keeper.md) | 0.147 pC |
| Thick-oxide gates on every detector output | 0.135 pC |
| Pulse ramp's cmim from 7 to 8.7 fF, to re-centre the pulse for the mismatch bound | 0.138 pC |

Merging the phase wait into the recovery ramp and the thick-oxide gates gave the most. A third ramp of its own for the phase wait would cost about 15 fC more an event (its ramp, its unit's feed through the dump and its detector), which leaves no margin under the row.

At ff_hot the thick-oxide devices conduct about ten times more while their inputs cross, and the figure is 0.26 pC (0.25 pC in the old design). The row holds at tt only, as the power row does.
