# Channel floorplan

The whole channel is one cell, drawn by layout/channel.tcl. The script reads the GDS of the five blocks as they are written (`gds readonly true`, so each block is copied unchanged), places them, wires them by hand on Metal1 to Metal5 and labels the channel's ports. It finds every block pin by its label, so a block that moves a pin along its edge needs no edit here. `make layout` builds the blocks, then the channel, and draws doc/channel_layout.png.

The cell is 100.00 x 99.17 um, inside the 100 um pitch.

## What sits where

The core takes the top 71.71 um. The foot strip holds, west to east, the bias with the control inverters on its east end, the comparator and the monostable. The four blocks side by side would need 102.7 um, so the inverters sit on the bias, above a small routing channel. Every strip block is lifted 0.03 um so that its p-implant, which reaches 0.03 um below its origin, stays inside the cell.

| Block | Origin (um) | Size (um) |
|---|---|---|
| core | (0.00, 27.46) | 100.00 x 71.71 |
| bias | (0.50, 0.03) | 39.40 x 14.62 |
| controls | (23.15, 18.10) | 16.75 x 4.91 |
| comparator | (44.80, 0.03) | 10.86 x 13.96 |
| monostable | (68.49, 0.03) | 31.51 x 19.70 |

The comparator sits between the south drops of VTH (x 43.86) and VSW (x 59.90), the core pins above it. VREF drops at x 40.20, between the bias and VTH. The monostable is flush with the east edge, so EVENT, VDDE and VSSE are labelled on its own trunks there. Both event cells have their substrate strip at the foot and their VSS rail at y 0.75 um, and the monostable keeps every layer within 24.3 um of its origin, which is what lets the levels above it start at level 5.

## Routing

Horizontal wires are Metal3 tracks on a 0.6 um pitch, vertical ones Metal4 columns. Core pins are reached by extending their Metal4 (or Metal2) drops down to a track.

- Small channel: six tracks between the bias's VDD rail and the inverters (y 14.70 to 17.70). The inverters' inputs run west on five of them to the cell's west edge. VBC, VBNE and VBPE leave the bias under the inverters or beside them and run east to the gap before the comparator.
- West gap (x 40.2 to 43.9): VREF and VTH to the south edge, VBC, VBNE and VBPE up to the levels above the comparator, and VBNE and VBPE on short Metal3 stubs into the comparator's west pins. No device of the comparator uses VBN any more, but the port stays, so VBNE still ends on its stub.
- East gap (x 55.7 to 68.5): VSW to the south edge, COMP from the comparator's east pin to the monostable's west pin, VDDE between the two event blocks, and VBNE, VBPE and DUMPI into the monostable's west pins. VSSE crosses on Metal3 at the blocks' common VSS rail height, and the substrate strips of both event blocks join the bias's VSS rail on Metal1 along the foot.
- Levels start at 21.30 um, the first height that clears the comparator and keeps the inverters under level 3. Levels 0 to 2 run only east of the inverters, and levels 3 and 4 cross them. OUT, the hold controls and the phases must cross the monostable, so six more levels start at the first that clears it, here level 5. Metal5 lines run over two of them.

| Level | y (um) | Metal3 | Metal5 |
|---|---|---|---|
| 0 | 21.30 | VBNC, VBC | |
| 1 | 21.90 | VTH to INN | |
| 2 | 22.50 | VBNE | |
| 3 | 23.10 | VBP, then DUMPI east of x 48.75 | |
| 4 | 23.70 | AZB, CLRB, VBPE | |
| H0 | 24.30 | OUT | |
| H1 | 24.90 | AZI, DUMPI west of x 48.75, VSS | |
| H2 | 25.50 | SAMPLEI, PHI_D | |
| H3 | 26.10 | VSS east of x 84.2 | SLOWB |
| H4 | 26.70 | SLOWI, PHI_A | |
| H5 | 27.30 | VSS east of x 84.2 | SAMPLEB, VBPC |

Supplies: the bias's VSS rail rises on a column at the west edge, its VDD rail on a column at x 7.0, and the inverters' rails on columns at their two ends, each to the core's rail of the same name. CLRI lies 0.37 um west of its core pin and SLOWI 0.47 um west of AZB's drop, so each takes a Metal4 jog just above the inverters.

## Shields and quiet nets

- PHI_D and PHI_A run only between x 85 and 98.5, over the monostable, each on its own level between VSS tracks. The only part of the CTIA that they pass is OUT's drop from the core at x 88, which crosses both tracks, and VSS columns stand on both sides of that drop. The west one lands on the core's own VSS tie at x 87.0.
- OUT runs on a narrow track (0.2 um) on the lowest level above the monostable. A VSS track on the level above it, from x 49.75 east, keeps the hold controls off it. DUMPI steps down to level 3 before OUT's track begins, so only its step column runs near OUT. EVENT leaves the monostable at the east edge and passes nothing of the core.
- The hold controls are kept apart as described in layout-channel-hold-lines.md.
- No channel wire touches a timer ramp, and the channel adds no MIM.

| Coupling into OUT | Before the shields (aF) | Tall monostable (aF) | Now (aF) |
|---|---|---|---|
| DUMPI | 2522 | 338 | 78.8 |
| PHI_D | 71.5 | 28.8 | 29.4 |
| PHI_A | 87.6 | 24.5 | 24.5 |

COMP's column first stood 0.7 um from VSW and from VDDE, which put 3.3 fF on each. With a micron of space on each side, COMP went from 11.7 to 9.0 fF. COMP now enters the monostable on the lowest track of its lower channel and reaches the trigger's gates within 2 um of the west edge, far from both ramps, and DUMP_EN enters 1.2 um above it. COMP carries 4.74 fF.

## Ports

| Port | Edge | Place (um) | Layer |
|---|---|---|---|
| AZ, SAMPLE, SLOW, CLR, DUMP_EN | west | x 0.15, y 14.70, 15.30, 15.90, 16.50, 17.10 | Metal3 |
| VDD, VSS | west | (0.15, 27.81), (0.15, 28.41), on the core's rails | Metal3 |
| IN | west | (0.15, 53.26), on the core's IN plate | Metal5 |
| IBIAS, VREF, VTH, VSW | south | x 35.50, 40.20, 43.86, 59.90, y 0.15 | Metal4 |
| VSSE, VDDE, EVENT | east | x 99.85, y 0.78, 8.79, 15.19 | Metal3 |

## Size against the pitch

The width is exactly 100 um and the height 99.17 um. The core sits on the six levels above the monostable, at 27.46 um. The monostable fits under them because it is 19.70 um tall, within the 24.3 um that leaves level 5 free, and 31.51 um wide, within the 32.3 um that its place allows. The script still stops with a message if the monostable's Metal4 under OUT's drop or under the VSS column at x 99.3 would meet the level above it.

## Results

`signoff run signoff/channel.toml` ends in SIGNOFF PASS: DRC, LVS and extraction pass, and so do channel_residual at the three corners, channel_width and channel_height. The extracted wiring is 720.4 fF in all.

| channel_residual (pA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 4 nA | 6.23 | 9.16 | 10.07 |
| 0.5 nA | 1.03 | 0.49 | 1.90 |
| core_residual, 4 nA, core alone | 5.62 | 9.81 | 5.26 |

The ff_hot figures depend on details that carry no signal during a dark write. With one more, empty track in the monostable's upper channel they are 5.75 and 0.98 pA, and rerouting DUMP_EN inside the monostable changed neither figure. With dumps off the monostable only holds its state in this bench, so the difference most likely lies in the run's numerics, and layout revisions are best compared on all three corners.

| Net | Blocks alone (fF) | Channel (fF) |
|---|---|---|
| IN | 41.04 | 41.04 |
| OUT | 28.34 (core) + 1.28 (INP) | 38.23 |
| N | 12.46 | 12.46 |
| G | 28.46 | 28.46 |
| Pulse ramp | 3.92 | 3.92 |
| Recovery ramp | 4.96 | 4.96 |
| COMP | 1.56 + 2.11 | 4.74 |
| PHI_D | 15.05 + 2.85 | 21.78 |
| PHI_A | 15.29 + 4.44 | 24.58 |
| EVENT | 3.04 | 3.04 |

OUT gains 8.6 fF, mostly to VSS: its 36 um track to the comparator, and a 10 um column down from level H0 to INP. The ramps are described in layout-ramp-capacitance.md.
