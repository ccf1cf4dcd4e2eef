# CTIA DC gain

The first folded cascode, all thin oxide, gave 50 dB of DC gain against the 72 dB budget. The sg13_lv_nmos has an Early voltage of only 0.7 to 1.6 V from l=0.5u to 4u, so both the fold sinks and the NMOS cascodes were weak. The thin-oxide PMOS (8 to 17 V) was not the problem.

The NMOS cascodes are now sg13_hv_nmos w=2u l=4u (Early voltage about 10 V), and each fold sink is built from units in series pairs. The fold nodes sit at 0.14 V, because the sinks lose their output resistance below 0.12 V. The gain at OUT = VREF is 76.8 dB at tt, 75.6 dB at ff_hot and 76.8 dB at ss_cold. It falls to about 68 dB at OUT = 0.25 V (ss_cold), where the cascode runs short of VDS.
