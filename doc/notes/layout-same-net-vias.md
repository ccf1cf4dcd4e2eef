# Two vias of one net on one trunk

After the bias was compacted to four channel tracks in channel 3, DRC found one M2.b and one V2.b error at (24.57, 11.24). The gate stub of MN13 and the drain stub of the stack PBNC, both on VBNC, came down to the same trunk 0.22 um apart. Their Via2 cuts were 0.02 um apart (0.22 um needed), and the Metal2 between them left a notch.

The first fix moved PBNC's drain via onto MN13's gate stub. PBNC was then turned so that its drain sits at its west end, as in every other mirror of the cell, which puts its stub 4.5 um from MN13's gate, and the moved via was dropped. When two stubs of one net land on a trunk, keep them a via pitch apart or on one x.
