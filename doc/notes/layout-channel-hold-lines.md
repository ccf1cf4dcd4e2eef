# Hold controls across the channel

In the first channel floorplan the control inverters sat on the bias, and their outputs at x 27 to 32 had to reach the core's hold pins at x 70.7 to 79.1. Each of SAMPLE, SAMPLE_B, SLOW and SLOW_B therefore runs about 45 um, and rises about 15 um over the monostable. An early build put them on four adjacent levels as narrow (0.2 um) Metal3 tracks, and channel_write read 12.32 pA at tt and 4 nA, against 7.39 pA for the core alone.

Three arrangements were then built and run with channel_write at tt. SAMPLE, SAMPLE_B, SLOW and SLOW_B are the nets SAMPLEI, SAMPLEB, SLOWI and SLOWB of the extracted channel.

| Arrangement | SAMPLE to SAMPLE_B (fF) | Largest other pair (fF) | 4 nA (pA) | 0.5 nA (pA) |
|---|---|---|---|---|
| Four adjacent Metal3 levels | 1.49 | 5.68 (SAMPLE_B, SLOW_B) | 12.32 | 1.33 |
| A free level between each, nine levels above the monostable | | | 6.92 | 0.53 |
| SAMPLE and SAMPLE_B on Metal3 two levels apart, SLOW and SLOW_B on Metal5 over the levels between and above | 3.03 | 3.52 (SLOW, SLOW_B) | 8.83 | 0.69 |
| SAMPLE and SLOW on Metal3 two levels apart, SLOW_B and SAMPLE_B on Metal5 over the levels between and above | 1.26 | 3.11 (SAMPLE_B, SLOW_B) | 7.56 | 0.61 |

The spaced layout brought the residual back to that of the core alone, so the coupling between the lines, and not their length, set it. Between the last two arrangements only SAMPLE to SAMPLE_B changed much, from 3.03 to 1.26 fF, and the residual fell by 1.3 pA. That pair switches together when the write ends, so its coupling counts twice.

The last arrangement is kept. It needs six levels above the monostable, where the spaced Metal3 layout needed nine. No hold control lies on the level beside the core's VDD rail: an earlier build with SLOW_B there had 11.9 fF from SLOW_B to VDD. Each Metal5 line drops through a Via4, Via3 and Via2 stack into its Metal2 core pin (see layout-channel-via-stacks.md).

The lines still carry 12.1 to 15.3 fF, against 3.5 to 5.6 fF in the core alone, because of their length. SAMPLE has the most, with 8.0 fF to VSS, because it lies beside the VSS track that shields OUT. The present floorplan puts the inverters at the foot east of VTH's drop, so the hold routes rise at x 48.1 to 52.9 beside the comparator and keep the same arrangement of layers (layout-channel-floorplan.md).
