# Current units must be fingers

The first tail, one sg13_lv_pmos of w=24u l=2u at VBP, carried 196 nA instead of 600 nA. A 24 um PMOS carries about a third of 24 unit devices, and a 4 um NMOS carries 1.4 times four units. Long devices are off too: an NMOS of l=8u at VBN carries 60 nA, not 25 nA, because the halo implants make short channels stronger.

Every multiple of a unit is therefore written as 1 um fingers (w=24u ng=24), and every fraction as units in series (four w=1u l=2u units in series sink 25 nA within 3%). The comparator and the monostable must follow the same rule.

Note also that the thin-oxide NMOS unit at VBN carries 89 nA at VDS = 0.1 V and 130 nA at 0.6 V: the 100 nA holds only at the diode's own VDS of 0.22 V.
