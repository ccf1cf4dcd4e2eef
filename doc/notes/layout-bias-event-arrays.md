# Bias cell with VBPE's unit arrays

The bias is drawn in 43.20 x 17.50 um (756 um2), up from 39.40 x 14.62 um. VBPE's diode and sink are now arrays of 16 units each, four strings of four PMOS and two strings of eight NMOS, and its capacitor is 400 fF. The 32 units need about 64 um more transistor row than the five they replace, so the cell gained a fifth row and 3.8 um of width. layout/bias.tcl still places rows of generated transistors and wires them with `draw::net`, with every net's tracks given by hand.

## What sits where

| Row | Orientation | Devices, west to east |
|---|---|---|
| 1 | upright | NBPC, NBP, NBNE, MR1 |
| 2 | flipped | NBPEA and NBPEB (VBPE's sink strings), MR2 |
| 3 | upright, thick oxide | MN14, MN13, MN15, MN16 |
| 4 | flipped | MP2, MP1, PBNC, PBC, MP9 |
| 5 | upright, above the VDD rail | PBPEA to PBPED (VBPE's diode strings) |

The strings of each array sit side by side in one orientation, with the drain at the west end as in every other mirror of the cell. The diode strings share the VDD rail's well and tap with row 4 and need no routing channel. One Metal1 bar joins their gates and drain ends, and a via stack on the bar at x 13.4 meets VBPE's Metal4 lead, which runs down to VBPE's trunk in channel 1. The sinks' drains and MR2 drop into channel 1, which now has three tracks.

VBPE's MIM (16.3 um, bottom plate on VDD) takes the full height over x 0 to 17.5. VBNE's (11.5 um, on VSS) lies over x 21.0 to 33.7 and y 4.5 to 17.2. Both top plates are led east to a TopVia1, at (19.10, 8.72) and (35.30, 10.85).

## Ports

Every port keeps its x. The north leads end just above the diode row, and the VDD rail now runs between the two PMOS rows rather than along the north edge.

| Port | Place (um) | Layer | Before (um) |
|---|---|---|---|
| VSS | (0.15, 0.15), south rail | Metal3 | same |
| VDD | (0.15, 14.76), rail between rows 4 and 5 | Metal3 | (0.15, 14.16), north rail |
| IBIAS | (35.00, 0.15) | Metal4 | same |
| VBPC, VBNC, VBPE, VBP, VBC, VBNE | x 0.90, 12.00, 13.40, 20.00, 29.00, 33.00, y 16.88 | Metal4 | same x, y 14.16 |
| VBN | (11.16, 3.17), inside | Metal3 | (11.46, 3.17) |

## Results

DRC is clean and LVS matches 64 devices and 10 ports against circuits/bias.spice. The extracted wiring is 103.8 fF in all, against 74.1 fF before.

| Net | Capacitor | Wiring before (fF) | Wiring now (fF) |
|---|---|---|---|
| VBPE | cap_cmim 16.3 x 16.3 um | 6.35 | 24.72, of which 13.31 to VDD and 5.98 to VSS |
| VBNE | cap_cmim 11.5 x 11.5 um | 10.06 | 11.80, of which 7.09 to VSS |

Most of VBPE's wiring is to VDD, its capacitor's bottom plate, so it adds to the decoupling. Its largest coupling to another bias line is 1.10 fF, to VBN.

## In the channel

The old channel floorplan placed the control inverters on the bias, flush with its east end. With the new cell they would have stood above the routing level that clears the comparator, and east of VREF's drop at 40.20, so layout/channel.tcl stopped at its floorplan check. The inverters now stand at the foot east of VTH's drop, with the comparator above them (layout-channel-floorplan.md). A cell of the old 39.40 um width cannot hold the arrays within 17.5 um of height, because the thin-oxide NMOS alone need 83 um of row, more than two such rows give, and the four diode strings side by side need 40.9 um.
