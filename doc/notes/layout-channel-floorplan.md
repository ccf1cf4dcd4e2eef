# Channel floorplan

The whole channel is one cell, drawn by layout/channel.tcl. The script reads the GDS of the five blocks as they are written (`gds readonly true`, so each block is copied unchanged), places them, wires them by hand on Metal1 to Metal5 and labels the channel's ports. It finds every block pin by its label, so a block that moves a pin along its edge needs no edit here. `make layout` builds the blocks, then the channel, and draws doc/channel_layout.png.

The cell is 100.00 x 96.97 um, inside the 100 um pitch.

## What sits where

The core takes the top 71.71 um. The foot strip holds, west to east, the bias, the control inverters with the comparator above them, and the monostable. The bias is 43.20 um wide and 17.50 um tall, so the inverters no longer fit on it under the routing. They now stand at the foot just east of VTH's drop, and the comparator sits on them with two routing tracks in between, which keeps the pair within the monostable's height. Every block at the foot is lifted 0.03 um so that its p-implant, which reaches 0.03 um below its origin, stays inside the cell.

| Block | Origin (um) | Size (um) |
|---|---|---|
| core | (0.00, 25.26) | 100.00 x 71.71 |
| bias | (0.50, 0.03) | 43.20 x 17.50 |
| controls | (44.16, 0.03) | 16.75 x 4.91 |
| comparator | (52.20, 5.40) | 10.86 x 13.96 |
| monostable | (68.49, 0.03) | 31.51 x 19.70 |

The comparator is placed so that INP rises 0.7 um west of VSW's drop from the core (x 59.90), and its east end leaves 5.4 um for the six columns of the east gap. The monostable is flush with the east edge, so EVENT, VDDE and VSSE are labelled on its own trunks there. VREF drops to the south edge over the bias at x 40.20, where the bias has no Metal4, and VTH drops at x 43.86, between the bias and the inverters.

## Routing

Horizontal wires are Metal3 tracks on a 0.6 um pitch, vertical ones Metal4 columns. Core pins are reached by extending their Metal4 (or Metal2) drops down to a track. The levels start at 17.30 um, the first height that clears the bias. Levels 0 to 3 end west of the comparator, levels 4 to 7 cross the comparator but not the monostable, and the six levels H0 to H5 cross both.

| Level | y (um) | Metal3 | Metal5 |
|---|---|---|---|
| 0 | 17.30 | CLRB | |
| 1 | 17.90 | CLRI | |
| 2 | 18.50 | AZI | |
| 3 | 19.10 | VBPC, AZB | |
| 4 | 19.70 | VBNC, VTH to INN | |
| 5 | 20.30 | VBPE | |
| 6 | 20.90 | VBNE | |
| 7 | 21.50 | VSW | |
| H0 | 22.10 | VBP, OUT | |
| H1 | 22.70 | VSS from x 56.90 | |
| H2 | 23.30 | SAMPLEI, PHI_D | |
| H3 | 23.90 | VBC, VSS east of x 84.2 | SLOWB |
| H4 | 24.50 | SLOWI, PHI_A | |
| H5 | 25.10 | VSS east of x 84.2 | SAMPLEB |

The columns beside and through the inverters, west to east, are listed below. A column can pass through the inverters only between their Metal4 leads, and through the comparator only between its Metal4 links.

| x (um) | Net | Runs |
|---|---|---|
| 41.00, 41.70 | VBPE, VBNE | from their levels down to the comparator's west pins, on Metal3 stubs at y 10.55 and 11.15 |
| 44.40 | VDD | from the inverters' VDD rail to the core's |
| 44.94, 46.54 | AZB, AZI | straight up from the inverters |
| 45.74, 47.34 | CLRI, CLRB | up from the tracks between the inverters and the comparator |
| 48.14, 49.74, 51.34, 52.94 | SAMPLEB, SAMPLEI, SLOWB, SLOWI | straight up from the inverters |
| 50.54 | VSW | from level 7 down to the south edge |
| 56.90 | VSS | from the inverters' VSS rail past the comparator to the core's, with the comparator's substrate on a via stack |
| 59.20, 61.05 | OUT, VTH | from INP and INN up to their levels |

Between the inverters and the comparator, CLRI (y 5.00) and CLRB (y 5.60) run west from under the comparator to their columns, and DUMPI runs east on y 5.00 and steps down onto the monostable's DUMP_EN pin. VBC runs on H3 because its drop from the core at x 50.00 lies 0.26 um from SAMPLEI's riser at x 49.74, so the drop must end above SAMPLEI's level. For the same reason VBP's drop at x 47.60 ends on H0, above the top of CLRB's column.

The east gap holds, west to east, VSSE (x 63.69), COMP (64.69), DUMPI's step (65.69), VDDE (66.39), VBPE (67.09) and VBNE (67.79). VSSE and VDDE run from the comparator's rails at its east end down to the monostable's. COMP keeps a micron from VSSE and from DUMPI's step. The monostable's substrate strip joins the inverters' VSS rail on Metal1 along the foot.

The bias's VSS rail rises on a column at the west edge and its VDD rail, which runs between its two PMOS rows, on a column at x 7.0, each to the core's rail of the same name. The inverters' rails rise on their own columns at x 44.40 and 56.90, so their switching current does not pass through the bias's rails.

## Shields and quiet nets

- PHI_D and PHI_A run only between x 85 and 98.5, over the monostable, each on its own level between VSS tracks. The only part of the CTIA that they pass is OUT's drop from the core at x 88, which crosses both tracks, and VSS columns stand on both sides of that drop. The west one lands on the core's own VSS tie at x 87.0.
- OUT runs on a narrow track (0.2 um) on H0, and the VSS track on H1 keeps the hold controls off it from x 56.90 east. Its column down to INP crosses only the static lines on levels 4 to 7. No control line now runs beside OUT, since DUMPI stays at the foot.
- The hold controls are kept apart on H2 to H5 as described in layout-channel-hold-lines.md. They now rise at x 48.1 to 52.9, beside the comparator, so their horizontal runs are about 20 um shorter and their risers about 18 um longer than when they crossed from the bias. Their loads are within 1.2 fF of the previous floorplan's.
- No channel wire touches a timer ramp, and the channel adds no MIM.

## Ports

| Port | Edge | Place (um) | Layer |
|---|---|---|---|
| AZ, SAMPLE, SLOW, CLR, DUMP_EN | south | x 45.66, 48.86, 52.06, 55.26, 58.46, y 0.15 | Metal4 |
| IBIAS, VREF, VTH, VSW | south | x 35.50, 40.20, 43.86, 50.54, y 0.15 | Metal4 |
| VDD, VSS | west | (0.15, 25.61), (0.15, 26.21), on the core's rails | Metal3 |
| IN | west | (0.15, 51.06), on the core's IN plate | Metal5 |
| VSSE, VDDE, EVENT | east | x 99.85, y 0.78, 8.79, 15.19 | Metal3 |

The control inputs are the inverters' own input leads, extended to the south edge, so they no longer take routing tracks.

## Size against the pitch

The width is exactly 100 um and the height 96.97 um. The core sits 0.16 um above H5. The script stops with a message if VTH's drop meets the bias, if the comparator leaves no room for the east gap's columns, or if the monostable's Metal4 under OUT's drop or under the VSS column at x 99.3 would meet the level above it.

## Results

`signoff run signoff/channel.toml` ends in SIGNOFF PASS: DRC, LVS and extraction pass, and so do channel_residual at the three corners, channel_width and channel_height. The extracted wiring is 730.1 fF in all. `make core` still ends in SIGNOFF PASS.

| channel_residual (pA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 4 nA | 7.09 | 9.09 | 5.37 |
| 0.5 nA | 1.25 | 0.48 | 0.97 |
| 4 nA, previous floorplan | 6.23 | 9.16 | 10.07 |
| 0.5 nA, previous floorplan | 1.03 | 0.49 | 1.90 |

The ff_hot figure at 4 nA halved while the tt figure rose by 0.86 pA. The previous floorplan already showed ff_hot moving with details that carry no signal in this bench, so compare layout revisions on all three corners rather than on one.

The table gives the total extracted capacitance of each net in the channel netlist (build/signoff/channel/netlists/channel.spice), against the previous floorplan with the earlier bias.

| Net | Previous floorplan (fF) | Now (fF) |
|---|---|---|
| IN | 41.04 | 41.04 |
| OUT | 38.23 | 35.72 |
| Pulse ramp | 3.92 | 3.92 |
| Recovery ramp | 4.96 | 4.97 |
| COMP | 4.74 | 4.74 |
| PHI_D | 21.78 | 21.65 |
| PHI_A | 24.58 | 24.44 |
| EVENT | 3.04 | 3.04 |
| VBPE | 49.23 | 66.91 |
| SAMPLE (SAMPLEI) | 14.26 | 13.12 |
| SAMPLE_B (SAMPLEB) | 13.68 | 14.34 |
| SLOW (SLOWI) | 10.23 | 10.07 |
| SLOW_B (SLOWB) | 11.26 | 11.49 |
| CLR (CLRI) | 4.19 | 14.79 |
| CLR_B (CLRB) | 4.65 | 11.26 |

VBPE gains 18.4 fF inside the redrawn bias (see layout-bias-event-arrays.md), and the channel's own wiring on it is about the same as before. The clear controls carry 7 to 11 fF more, because they now rise from the foot past the comparator. OUT loses 2.5 fF, because its track on H0 is 7 um shorter and its column down to INP is about 3 um long instead of 10 um.

| Coupling into OUT (aF) | Previous floorplan | Now |
|---|---|---|
| DUMPI | 78.8 | 0 |
| PHI_D | 29.4 | 29.5 |
| PHI_A | 24.5 | 24.5 |
| SLOW_B | 48.0 | 38.8 |
| SAMPLE_B | 12.1 | 10.6 |

The coupling of every control line into IN, OUT, N and G is tabulated by `tclsh scripts/coupling.tcl` on the channel netlist. The couplings into N and G are the same as with the previous floorplan, so the channel's wiring adds none to the held nodes.
