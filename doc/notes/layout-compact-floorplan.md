# Compact core floorplan

The core is drawn in 100.00 x 71.71 um (7171 um2), down from 142.10 x 102.32 um. It takes the top 72 um of the 100 x 100 um channel, and the MIM capacitors now lie over the transistor rows. The transistor rows and their routing channels still run the whole width, numbered from the bottom, and `draw::net` still wires them.

## What sits where

| Part | Place (um) | Beneath it |
|---|---|---|
| Cint/Creset array with its dummy rows | x 0.9 to 45.7, y 40.6 to 71.7 | the tail's second half under the lower dummy row; nothing under the main row |
| C_AZ | x 0.8 to 27.8, y 12.3 to 39.3 | the cascodes, PMOS mirror, input pair and the tail's first half |
| Chold and its VSS ring | x 47.5 to 100, y 4.5 to 57.0 | copier, write switch, level shifter, loop switches, the PHI lines |
| Loop capacitor | x 50.8 to 100, y 60.2 to 69.6 | nothing |
| Start-up capacitor | x 59.6 to 63.3, y 0.3 to 4.0 | the lines at the foot of the cell |

The OTA is drawn in the west, with the recycling mirrors under the input pair as before, and the tail split into two 12-finger halves of 1 um fingers above the pair. East of C_AZ a column holds the CTIA switches and the reset switches in the lowest row, flipped, so that their gates drop straight to the control lines at the foot of the cell. The dark memory keeps its old arrangement under Chold, with the level shifter under MS and MD and the loop switches east of it.

Chold's tab leaves the top plate westwards through a gap in the TopMetal1 ring. Its TopVia1 lands on a Metal5 island in a notch of the VSS ring, over the west end of G's trunk, so G stays under the VSS plate from the tab to the devices. C_AZ's tab runs east onto the pair's gate trunk. Cint's IN strap drops to the top of C_AZ's bottom plate under the lower dummy row, and TOP and BOT leave the array at its east end and drop under the end dummy to the reset switches.

## Shields

Only static wires and the OTA's own nodes, OUT among them, run under C_AZ. Nothing runs under the Cint and Creset units: IN's and OUT's drops end in the lane below them, and TOP and BOT rise under the east end dummy, which is on VSS. Chold's bottom plate covers everything in the east on VSS. PHI_D and PHI_A run in the foot channel between the VSS rail and a VSS track from x 40.5 to 87.3, under Chold's plate east of x 47.5. The shields of the old script are kept: VREF under N, VSS tracks on both sides of G tied to Chold's plate, VSS Metal2 on both sides of OUT's stub under MS, and a VSS track between IN and SW and SWB under the level shifter.

## Ports

Every port but IN and the rails is a drop to the south edge. The hold controls drop on Metal2 (see layout-hold-control-pins.md), the others on Metal4. The label sits 0.15 um above the edge.

| Port | x (um) | y (um) | Layer |
|---|---|---|---|
| IN | 0 (west edge) | 25.3 to 26.3 | Metal5 |
| VDD | rail, 0 to 100 | 0.20 to 0.50 | Metal3 |
| VSS | rail, 0 to 100 | 0.80 to 1.10 | Metal3 |
| VBNC | 9.00 | 0 | Metal4 |
| VBPC | 24.20 | 0 | Metal4 |
| AZ | 30.85 | 0 | Metal4 |
| AZ_B | 32.40 | 0 | Metal4 |
| CLR | 35.50 | 0 | Metal4 |
| CLR_B | 36.30 | 0 | Metal4 |
| VREF | 40.20 | 0 | Metal4 |
| VTH | 43.86 | 0 | Metal4 |
| VBP | 47.60 | 0 | Metal4 |
| VBC | 50.00 | 0 | Metal4 |
| VSW | 59.90 | 0 | Metal4 |
| SLOW | 70.73 | 0 | Metal2 |
| SAMPLE | 73.34 | 0 | Metal2 |
| SAMPLE_B | 77.25 | 0 | Metal2 |
| SLOW_B | 79.05 | 0 | Metal2 |
| PHI_D | 85.00 | 0 | Metal4 |
| PHI_A | 86.00 | 0 | Metal4 |
| OUT | 88.00 | 0 | Metal4 |

## Results

`make core` ends in SIGNOFF PASS, with DRC clean, LVS matched and the planted fault caught by LVS. The extracted wiring is 371.8 fF in all.

| Node | Before (fF) | Now (fF) |
|---|---|---|
| IN | 31.94 | 41.04 |
| OUT | 21.02 | 28.34 |
| N | 11.67 | 12.46 |
| G | 27.12 | 28.46 |

IN's growth is described in layout-input-capacitance.md. OUT gains about 5.5 fF to VSS because its trunk runs 40 um under Chold's plate to the write switch, the loop switches and its pin. Its couplings to MID (1.38 fF) and TOP (1.20 fF) are larger than before, from the switch column.

The phase lines couple 0.006 fF (PHI_D) to IN and 0.024 fF (PHI_A) to OUT, and nothing to N or G. A 1.2 V edge therefore moves 7 aC onto IN and 29 aC onto OUT. The hold controls couple at most 0.007 fF to G.

| core_residual (pA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 4 nA, before | 6.25 | 5.99 | 5.24 |
| 4 nA, now | 5.62 | 9.81 | 5.26 |
| 0.5 nA, before | 1.30 | 0.49 | 1.42 |
| 0.5 nA, now | 0.75 | 0.41 | 0.47 |

## Checks while drawing

`draw::claim` notes every Metal2 stub, Metal3 trunk and Metal4 link as it is drawn, and prints a line for any wire of another net closer than 0.21 um on the same layer. The kit's deck sees two overlapping nets as one shape, so such a short would pass DRC and show only in LVS. While the floorplan was reworked it caught CMID's trunk ending against OUT's on one track and AZ_B's pin beside the VDD link. Read Magic's output for `draw:` lines after every change.
