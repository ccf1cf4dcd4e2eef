# Load of the hold controls at the south edge

Moving the ports to the south edge doubled core_residual at tt and 4 nA, from 6.25 to 11.97 pA (9.78 pA at ss_cold, 5.80 pA at ff_hot). SAMPLE, SAMPLE_B, SLOW and SLOW_B had been labelled on their trunks. Now each dropped 8.7 to 12.3 um on Metal4 from channel 1 to the edge, under Chold's VSS plate and beside the next control's drop. SAMPLE went from 2.90 to 4.79 fF and SAMPLE_B from 2.87 to 4.95 fF. The channel's minimum inverters drive these lines, and their edge turns the level shifter over at hold (see layout-write-switch-edge.md).

The extracted netlist was simulated at tt and 4 nA with groups of coupling capacitors removed. With no wiring capacitance at all, the old and the new core both read 14.08 pA, so the devices are the same and the wiring sets the difference. Removing SAMPLE's capacitors alone gave 5.61 pA, SAMPLE_B's alone 6.41 pA, and all four controls' 6.30 pA. SLOW and SLOW_B did not help.

SAMPLE and SAMPLE_B now sit on the lowest tracks of channel 1 with a VSS track between them, so their drops are 3.6 um shorter, and SLOW and SLOW_B sit above them. All four drop on Metal2, which is farther from Chold's plate, each straight on from one of its own gate stubs. A first try placed the drops a few tenths of a micron beside gate stubs of the same net and failed M2.b and V2.b three times, as notches of one net, which the clearance check does not report.

| core_residual at 4 nA (pA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Metal4 drops | 11.97 | 9.78 | 5.80 |
| Metal2 drops on the lowest tracks | 5.72 | 9.98 | 5.75 |
| Final layout (layout-compact-floorplan.md) | 5.62 | 9.81 | 5.26 |
| Before the move to the south edge | 6.25 | 5.99 | 5.24 |

SAMPLE now carries 5.23 fF and SAMPLE_B 5.64 fF, more than with the Metal4 drops, but SAMPLE couples 1.10 fF to the other controls instead of 1.56 fF, and SAMPLE_B 0.32 fF to VDD instead of 0.76 fF. ss_cold keeps most of its rise. On the netlist with Metal2 drops (9.94 pA at ss_cold), removing OUT's capacitors gave 7.85 pA and removing SAMPLE_B's 7.96 pA, so both OUT's load and the controls' play a part. The channel's own wires to these pins add to the same loads, so check core_residual again once the channel is drawn.
