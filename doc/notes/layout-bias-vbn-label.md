# VBN port of the bias

LVS of the first bias stopped at "the port VBN has no label on a drawn shape of the top cell". VBN is a port of the bias subcircuit, although no other block of the channel uses it, and the layout had no lead for it.

VBN is now labelled on Metal3 at the west end of its trunk in channel 1, inside the cell. It has no lead to an edge, so the channel's top level can leave it unconnected or probe it.
