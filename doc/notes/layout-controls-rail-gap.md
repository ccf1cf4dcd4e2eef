# Drain columns under the VDD rail

The first build of the control inverters failed M2.b six times, at the top of the Metal2 drain columns. Each column ends at the via above its PMOS, 0.20 um below the Metal2 pads of the VDD rail's via stacks (0.21 um needed). The rail's stacks lie every 2 um along the cell, so six of the ten columns met one.

The VDD rail now starts 0.05 um higher, at 4.30 um, which makes the cell 4.91 um tall.
