# Coupling into the held gate and the offset node

N and G hold the calibration between the dark write and acquisition, so every net that moves in that time must stay off them. Couplings are read from the C lines of `build/extracted/core.spice`, where N is `n` and G is `xdark_g`.

## N

The first core layout put 0.98 fF from OUT, 1.04 fF from TOP and 1.11 fF from MID on N, which moved the stored offset by about 0.28 mV when OUT fell to VREF at the hold clear. N ran for about 85 um. It went from MI2's gate in one channel, along a Metal4 link that crossed OUT's trunks in three channels, to SN2 in the switch row. SN2's source and drain stubs ran side by side for 6 um. Creset's TopMetal1 strap ended 1.8 um from the top plate of C_AZ.

The input pair now sits in the top transistor row under C_AZ. SN2 is drawn flipped beside MI2, so N leaves it upwards while AZ and MID leave downwards. N is one 6 um Metal3 trunk from MI2's gate to SN2, with the tab of C_AZ dropping straight onto it and a VREF track beneath it. OUT's only trunk runs at the foot of the channel below the switch row, more than 10 um from N. TOP and BOT now leave the array from the lane above the main row and drop west of the first Creset unit, about 50 um from C_AZ.

| Coupling to N | Before (fF) | After (fF) |
|---|---|---|
| OUT | 0.983 | 0 |
| TOP | 1.043 | 0 |
| BOT | 0.230 | 0 |
| MID | 1.115 | 0.024 |
| AZ | 0.004 | 0.014 |

The MID figure includes 0.019 fF between SN2's own source and drain contacts, which a minimum device cannot avoid. MID sits at VREF through SN3 from the end of auto-zero until after acquisition, so that part does not move N in the window that matters.

## G

MS, MD and the copier MC sit in the top row right under Chold's tab, so G is an 11 um trunk between VSS tracks. MS and MD are flipped, so G leaves them upwards while SW and SWB leave downwards. MS's gate is led down and away under its OUT contact, and VSS Metal2 lines flank both MS's OUT stub and its SW lead.

| Coupling to G | Before (fF) | After (fF) |
|---|---|---|
| OUT | 0.194 | 0.031 |
| SLOW | 0.113 | 0 |
| SW | 0.051 | 0.016 |
| SWB | 0.054 | 0.018 |
| SLOW_B, TOPL, BOTL, SAMPLE | 0.016 together | 0 |

Magic reports the dummy MD, with drain and source both on G, with as = 1.22p and ps = 14.3u. Those are metal figures of node G, not diffusion, so the extracted netlist gives G more junction area than the layout has.
