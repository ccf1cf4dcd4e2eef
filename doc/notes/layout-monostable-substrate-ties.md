# Substrate ties of the monostable

The monostable first had a single SUB tap strip along its south edge, and DRC reported 22 LU.b errors at the logic's NMOS row, 24.6 um above it (20 um allowed).

A second SUB strip now runs at the foot of channel 3, under the logic's NMOS row, and a Metal4 column joins the two strips. The column's via stacks first landed at x = 0.6 um on the VDD stub of the westmost pulse timer unit, which crosses the strip on its way to channel 3, and LVS reported VDD and SUB shorted while DRC was clean (the two Metal2 shapes merged). The column is now placed where no stub of either channel lies within 0.6 um.
