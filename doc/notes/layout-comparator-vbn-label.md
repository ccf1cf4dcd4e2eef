# VBN port of the comparator

With the keepers gone from the detectors, no device of the comparator uses VBN, but it stays a port of the subcircuit and of the channel's instance. The first LVS of the hand-wired comparator stopped with "the port VBN has no label on a drawn shape of the top cell".

VBN is now a 0.6 um Metal3 stub at the west edge, on the spare track of channel 1, with its label. The channel still ties VBNE to it, which matches the schematic, where VBNE reaches the port and no device.
