# Metal2 area at short stacks

Two kinds of Metal2 shape in the bias failed M2.d, which asks for 0.144 um2.

| Place | Count | Area (um2) |
|---|---|---|
| Via1 and Via2 stacked on a rail, joining its tap strip to its Metal3 | 42 | 0.08 |
| Gate stub of a flipped device whose net has the top track of the channel below | 2 | 0.136 |

The stacked vias share a Metal2 pad no larger than the two vias' enclosures, one laid sideways and one upright. cells::rail now draws a 0.6 x 0.3 um Metal2 pad at each stack. The gate stubs of NBNE (VBNE) and MP8 (VBPE) ran only 0.68 um from their via on the gate to the trunk. Both flipped rows now sit 0.05 um higher, with their gate 0.35 um above the channel's top edge, which gives a stub of 0.73 um.
