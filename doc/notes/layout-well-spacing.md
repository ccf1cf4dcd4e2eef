# Taps beside thick-oxide wells

Two kinds of spacing failed where tap strips met wells of another net. In the first revision the copier's p-tap strip started 0.18 um from the input pair's well on TAIL (NW.f, 0.24 um). The level shifter's p-tap ended 0.58 um from the VSW well (NW.f1, 0.62 um for a tie inside thick oxide). Moving the level shifter into the switch row then gave NW.d1, NW.f1, TGO.f and Act.b together. The VSW tap overhung LP1 towards LN2, its well came within 0.58 um of LN2, and the thick-oxide p-tap ended 0.1 um from the next p-tap.

Tap strips now stop at the edge of their devices, at least 0.62 um of p-well separates a thick-oxide tie or NMOS from a VSW well, and the pull-downs need no tap of their own because the switch-row p-taps lie within 5 um of them (LU.b allows 20 um).
