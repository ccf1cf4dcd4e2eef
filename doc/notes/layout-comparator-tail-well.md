# Well of the comparator's tail

In the hand-wired comparator the input pair is one device of two fingers in a well on TAIL, beside the tail transistor's well on VDD and above the VDD rail. The first build failed NW.b three times, Act.b once and pSD.d1 once.

The pair's well had been drawn with 0.31 um added around the device's box, which already holds the well margin, so it came 0.31 um from the tail's well and 0.32 um from the well over the VDD tap (0.62 um needed). The pair's well is now its box, and the TAIL tap gets its own 0.31 um enclosure. The tap started 0.2 um past the pair's p+ active, which failed Act.b (0.21 um) and pSD.d1; it now starts 0.36 um past it.

Row 3 sits 1.9 um above the VDD rail, 0.7 um more than in the monostable, so that the pair's well keeps 0.62 um from the rail's.
