# CTIA input pair gate tunnelling

A thin-oxide PMOS pair (sg13_lv_pmos, w=10u l=0.5u at 230 nA) draws 0.7 pA of gate current at tt and ff_hot. On the held node N this walks C_AZ by 0.7 mV per millisecond, seven times the whole copier source budget of 0.1 mV. The current scales with width rather than area, so a smaller device does not help while it keeps gm.

The pair is now sg13_hv_pmos, w=20u l=0.45u, whose gate does not tunnel. Its gm per ampere is lower (22 per volt at 70 C against 26 for the thin oxide), so the tail was raised from 460 nA to 600 nA and each cascode branch dropped to about 60 nA. The pair gives 7.1 uS at 70 C and adds about 20 fF to N.

The same rule keeps dummies off N: a thin-oxide dummy held on at VDD tunnels 1.2 pA into N at 70 C. See ctia-switches.md.
