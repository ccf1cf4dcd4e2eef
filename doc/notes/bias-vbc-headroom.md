# Copier cascode bias at ss_cold

VBC comes from two thick-oxide diodes fed by three PMOS units in series. The diodes' threshold rises at ss and 0 C, so VBC reaches 1.069 V at ss_cold, 11 mV below VDD. The PMOS units then leave saturation and VBC is held at VDD less a few millivolts, with less than its 8.3 nA.

This costs nothing that the copier needs. The write_loop bench's operating points (schematic) put the copier's drain D at 0.756 V at ss_cold and 4 nA, 0.12 V above G, with 0.41 V across the copier and 0.32 V across its cascode, so both stay saturated, and D is closest to G at that corner, where the drain-gate tunnelling is least. Wider diodes (w=12u) lowered VBC to 0.935 V at tt but left ss_cold at 1.069 V, so the bias was kept as it was.
