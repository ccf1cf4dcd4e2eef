# Cascode bias for the fold nodes

A thin-oxide NMOS diode cannot make VBNC. A narrow long diode reaches only 0.25 V at 12.5 nA, where 0.36 V is needed, and two stacked diodes move the fold nodes from 0.09 V (ff_hot) to 0.24 V (ss_cold) because they follow the threshold.

VBNC now comes from a self-cascode replica of the thick-oxide cascode: a diode of w=2u l=4u over a weak device of w=0.15u l=16u with its gate on VBNC. The weak device's drain voltage is set by a ratio of sizes, so the fold nodes sit at 0.139, 0.139 and 0.135 V at tt, ff_hot and ss_cold. VBPC is a single narrow long PMOS diode (w=0.15u l=10u), which holds the mirror's drain-source voltage at 0.13 V at all three corners.
