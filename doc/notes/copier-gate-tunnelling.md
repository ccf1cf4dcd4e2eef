# Copier gate droop from channel tunnelling

The first copier was sg13_lv_nmos w=0.15u l=10u, long so that it stays off at VGS = 0 at ff and 70 C. With the cascode holding its drain near G, G still fell by 0.46 mV over 1 ms after hold at tt and 4 nA, and by 0.68 mV at ff_hot. That is about 40 pA of residual at tt, most of the dark-residual budget.

The cause is gate-to-channel tunnelling through the 2.2 nm oxide. The kit's PSP model gives 0.2 to 1.5 pA per um2 of inverted gate, so the 1.5 um2 gate drew 0.4 pA out of the 1 pF Chold. The drain overlap term that the cascode removes was not the main one.

The copier is now w=0.15u l=3u. Its 0.45 um2 gate droops 0.06 mV in 1 ms at 4 nA (tt), and at ff and 70 C it passes about 0.5 nA at VGS = 0, level with the least dark current, so a 0.5 nA write there has almost no gate drive left. That margin is open for the corner work. The droop figures come from a bench of darkmem alone around an ideal integrator (schematic, tt and ff_hot, idark 0.5 and 4 nA), which is not committed; the 0.5 nA at VGS = 0 is the copier's operating point in the darknoise bench at ff_hot.
