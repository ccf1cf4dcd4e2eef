# Channel floorplan

The whole channel is one cell, drawn by layout/channel.tcl. The script reads the GDS of the five blocks as they are written (`gds readonly true`, so each block is copied unchanged), places them, wires them by hand on Metal1 to Metal5 and labels the channel's ports. It finds every block pin by its label, so a block that moves a pin along its edge needs no edit here. `make layout` builds the blocks, then the channel, and draws doc/channel_layout.png.

The cell is 100.00 x 111.02 um. It misses the 100 um pitch in height because of the monostable (see Size below).

## What sits where

The core takes the top 71.71 um. The foot strip holds, west to east, the bias with the control inverters on its east end, the comparator and the monostable. The four blocks side by side would need 102.7 um, so the inverters sit on the bias, above a small routing channel. Every strip block is lifted 0.03 um so that its p-implant, which reaches 0.03 um below its origin, stays inside the cell.

| Block | Origin (um) | Size (um) |
|---|---|---|
| core | (0.00, 39.31) | 100.00 x 71.71 |
| bias | (0.50, 0.03) | 39.40 x 14.62 |
| controls | (23.15, 18.10) | 16.75 x 4.91 |
| comparator | (44.80, 0.03) | 14.18 x 21.32 |
| monostable | (67.63, 0.03) | 32.37 x 36.31 |

The comparator sits between the south drops of VTH (x 43.86) and VSW (x 59.90), the core pins above it. VREF drops at x 40.20, between the bias and VTH. The monostable is flush with the east edge, so EVENT, VDDE and VSSE are labelled on its own trunks there.

## Routing

Horizontal wires are Metal3 tracks on a 0.6 um pitch, vertical ones Metal4 columns. Core pins are reached by extending their Metal4 (or Metal2) drops down to a track.

- Small channel: six tracks between the bias's VDD rail and the inverters (y 14.70 to 17.70). The inverters' inputs run west on five of them to the cell's west edge. VBC, VBNE and VBPE leave the bias under the inverters or beside them and run east to the gap before the comparator.
- West gap (x 40.2 to 43.9): VREF and VTH to the south edge, VBC, VBNE and VBPE up to the levels above the comparator, and VBNE and VBPE on short Metal3 stubs into the comparator's west pins.
- East gap (x 59.9 to 65.4): VSW to the south edge, COMP from the comparator's east pin to the monostable's west pin, VDDE between the two event blocks, and VBNE, VBPE and DUMPI into the monostable's west pins. VSSE crosses on Metal3 at the blocks' common VSS trunk height, and the substrate straps of both event blocks join the bias's VSS rail on Metal1 along the foot.
- Levels above the comparator start at 21.75 um. Levels 0 to 2 run only east of the inverters, and levels 3 and 4 cross them. OUT, the hold controls and the phases must cross the monostable, so six more levels start at the first that clears it. Metal5 lines run over two of them.

| Level | y (um) | Metal3 | Metal5 |
|---|---|---|---|
| 0 | 21.75 | VBNC, VBC | |
| 1 | 22.35 | VTH to INN | |
| 2 | 22.95 | VBNE | |
| 3 | 23.55 | VBP, then DUMPI east of x 48.75 | |
| 4 | 24.15 | AZB, CLRB, VBPE | |
| H0 | 36.15 | OUT | |
| H1 | 36.75 | AZI, DUMPI west of x 48.75, VSS | |
| H2 | 37.35 | SAMPLEI, PHI_D | |
| H3 | 37.95 | VSS east of x 84.2 | SLOWB |
| H4 | 38.55 | SLOWI, PHI_A | |
| H5 | 39.15 | VSS east of x 84.2 | SAMPLEB, VBPC |

Supplies: the bias's VSS rail rises on a column at the west edge, its VDD rail on a column at x 7.0, and the inverters' rails on columns at their two ends, each to the core's rail of the same name. CLRI lies 0.37 um west of its core pin and SLOWI 0.47 um west of AZB's drop, so each takes a Metal4 jog just above the inverters.

## Shields and quiet nets

- PHI_D and PHI_A run only between x 85 and 98.2, over the monostable, each on its own level between VSS tracks. The only part of the CTIA that they pass is OUT's drop from the core at x 88, which crosses both tracks, and VSS columns stand on both sides of that drop. The west one lands on the core's own VSS tie at x 87.0.
- OUT runs on a narrow track (0.2 um) on the lowest level above the monostable. A VSS track on the level above it, from x 49.75 east, keeps the hold controls off it. DUMPI steps down to level 3 before OUT's track begins, so only its step column runs near OUT. EVENT leaves the monostable at the east edge and passes nothing of the core.
- The hold controls are kept apart as described in layout-channel-hold-lines.md.
- No channel wire touches a timer ramp, and the channel adds no MIM.

| Coupling into OUT | Before the shields (aF) | Now (aF) |
|---|---|---|
| DUMPI | 2522 | 338 |
| PHI_D | 71.5 | 28.8 |
| PHI_A | 87.6 | 24.5 |

COMP's column first stood 0.7 um from VSW and from VDDE, which put 3.3 fF on each. With a micron of space on each side, COMP went from 11.7 to 9.0 fF.

## Ports

| Port | Edge | Place (um) | Layer |
|---|---|---|---|
| AZ, SAMPLE, SLOW, CLR, DUMP_EN | west | x 0.15, y 14.70, 15.30, 15.90, 16.50, 17.10 | Metal3 |
| VDD, VSS | west | (0.15, 39.66), (0.15, 40.26), on the core's rails | Metal3 |
| IN | west | (0.15, 65.11), on the core's IN plate | Metal5 |
| IBIAS, VREF, VTH, VSW | south | x 35.50, 40.20, 43.86, 59.90, y 0.15 | Metal4 |
| VSSE, EVENT, VDDE | east | x 99.85, y 0.78, 34.66, 35.18 | Metal3 |

## Size against the pitch

The width is exactly 100 um. The six levels that cross the monostable start at 36.15 um, just clear of its Metal3, and the core sits on them at 39.31 um. With the core on top, only 28.29 um are left for the strip and its wiring, so no placement of today's monostable fits the 100 um pitch, turned or not. The channel meets 100 um when the monostable's Metal3 ends at most 24.36 um above its origin, and its Metal4 under OUT's drop (x 87.5 to 88.5) no higher. The levels above it then start at level 5 (24.75 um), the core sits at 27.91 um, and the cell is 99.62 um tall. The script checks that Metal4 and stops with a message if it does not clear.

## Results

`signoff run signoff/channel.toml` passes DRC, LVS and extraction, and channel_residual and channel_width. It fails on channel_height (111.02 um). The extracted wiring is 828.1 fF in all.

| channel_residual (pA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 4 nA | 7.49 | 9.10 | 5.71 |
| 0.5 nA | 0.57 | 0.52 | 1.11 |
| core_residual, 4 nA, core alone | 7.39 | 6.96 | 5.87 |

| Net | Blocks alone (fF) | Channel (fF) |
|---|---|---|
| IN | 41.04 | 41.04 |
| OUT | 28.34 (core) + 2.17 (INP) | 40.86 |
| N | 12.46 | 12.46 |
| G | 28.46 | 28.46 |
| Pulse ramp | 7.42 | 7.42 |
| Recovery ramp | 5.11 | 5.13 |
| COMP | 3.69 + 1.07 | 9.03 |
| PHI_D | 15.05 + 3.07 | 22.08 |
| PHI_A | 15.29 + 4.66 | 24.39 |
| EVENT | 3.65 | 3.65 |

OUT gains 10.4 fF, mostly to VSS: its 41 um track to the comparator, and a 15 um column down from above the tall monostable to INP. The column shrinks to about 3 um once the monostable fits the pitch.
