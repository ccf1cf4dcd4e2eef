# Well drawn over the wrong row

The first monostable layout passed DRC but LVS found VDD shorted to VSS, PHI_D, PHI_A and EVENT. The n-well of the logic's PMOS row was drawn from the lowest edge of row 4, the logic's NMOS row, because the script took the row from its position in the list of placed rows, and rows 4 and 5 are placed in the other order so that the NMOS can line up under the PMOS. The well covered the NMOS drains, so every NMOS output reached VDD through the well and its tap.

Rows are now looked up by number (`cells::members`). Check the extracted node list for a node of type `nw` that carries a port label other than VDD after a change to the wells.
