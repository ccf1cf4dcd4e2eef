# Dark memory revision during layout

LVS counted one sg13_hv_nmos too many, and two sg13_lv_nmos, two sg13_lv_pmos and one cap_cmim too few (parallel devices counted as one). The dark memory had changed while it was drawn: the thick-oxide switch from OUT to the loop capacitor's top plate became two minimum transmission gates (MTN1/MTP1 on SAMPLE, MTN2/MTP2 on SLOW), and a 2.5 um start-up capacitor from SWB to VSW was added.

The transmission gates sit at the east end of the switch row, with the two PMOS in a small well of their own tied to VDD. The start-up capacitor sits below the level shifter, at the foot of the cell. Read the schematic again before each LVS run while the lead is still closing corners.
