# Minimum metal area

Two area rules failed after the first wiring. A net with a single gate on a channel (AZ_B, CLR_B, VBC and the like) got a Metal3 trunk only 0.4 um long, 0.12 um2 against the 0.144 um2 of M3.d. The TopVia1 that shorts each dummy row also had a Via4 stacked under it, which left an isolated 0.3 um Metal4 pad (M4.d).

Trunks now run 0.25 um past their outermost via, and the dummy shorts have no Via4.

The compact core met M4.d again at the tabs of C_AZ and Chold, whose TopVia1 and Via4 now stack straight onto a Via3 on the trunk below. The Metal4 between Via4 and Via3 was only the 0.3 um pad. Both stacks now get a 0.42 um square of Metal4.
