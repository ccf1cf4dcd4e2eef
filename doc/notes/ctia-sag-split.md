# Split of IN's sag, and the recycling input stage

While the input ramps, IN sits below its auto-zeroed level by I·(1 + C_L/Cint)/Gm, and the packet grows with it. Run C's model_packet bench measured 190, 185 and 210 uV per nA at tt, ss_cold and ff_hot, about 1.5 times I/gm of one input device. The split below takes gm of the input device and the OTA's Gm from a DC operating-point deck written for this note and not kept in the project: the schematic CTIA with the bias block, OUT held at 0.42 V by a source, and Gm from a 10 uV step of the gate on N. C_L is the remainder, with Cint of run C.

| Term (plain folded cascode) | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm of one input device at 300 nA (uS) | 7.41 | 7.30 | 7.14 |
| I/gm (uV per nA) | 135 | 137 | 140 |
| OTA Gm (uS) | 6.46 | 6.52 | 5.87 |
| I/Gm (uV per nA) | 155 | 153 | 170 |
| measured sag, run C (uV per nA) | 190 | 185 | 210 |
| 1 + C_L/Cint | 1.23 | 1.21 | 1.23 |
| C_L (fF), with Cint 105.4, 115.3, 95.7 fF | 24 | 24 | 22 |

The thick-oxide input device runs at n of about 1.57, so its own gm is already 20% below that of a thin-oxide device. The fold then loses 11 to 18%: each NMOS cascode carried only 60 nA, so its source conductance (1.1 to 1.4 uS) was not much larger than the conductance of the fold node. The remaining factor of 1.22 is OUT's load of about 23 fF. Of it, 17 fF is the wire that the loop benches read from the core's extraction, and the rest is the comparator's input and the drains on OUT.

## Routes, costed at 1.2 V

| Route | Current | Power | Gm or sag |
|---|---|---|---|
| Less load on OUT, 23 to 12 fF | none | none | sag falls 10% |
| 200 nA more in the tail | 200 nA | 0.24 uW | gm up 1.33 times |
| Recycling folded cascode, K = 2 | 180 nA in the cascodes | 0.22 uW | Gm up 1.5 to 1.6 times |

Only the recycling stage reaches the 120 uV per nA aimed at, within the 1.45 uW power target. The input pair is split into halves of 150 nA. One half of each side feeds its fold node, and the other feeds a diode whose 1 to 2 mirror sinks current from the opposite fold node, so Gm is three halves' gm. Each cascode then carries (K − 1)·I_tail/4 = 150 nA, which also takes most of the fold's loss away. Drawing OUT's wire shorter is left to the channel's layout.

## Mirror pole

Half of the signal passes the recycling mirrors, so their pole forms a doublet with a zero at three times its frequency. A first cut with thick-oxide mirrors of w=2u l=2u and 4u l=2u put that pole near 2 MHz, under the 4.3 MHz crossover, and the CTIA's margin with Creset off IN fell to 52 to 56 degrees at tt. Thin-oxide mirrors of w=1u l=1u and 2u l=1u hold their diodes near 0.25 V, close to the fold nodes at 0.14 V, so the ratio holds, and their small gates put the pole near 15 MHz. The PMOS mirror at the top was shrunk to w=1.25u l=0.5u for the same reason.

| Schematic, ctia_loop and the DC deck | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA Gm (uS) | 9.86 | 9.98 | 9.26 |
| Gm against the plain fold | 1.53 | 1.53 | 1.58 |
| DC gain at OUT = 0.42 V (dB) | 78.7 | 78.7 | 77.3 |
| Phase margin, Creset off IN (deg) | 65.7 | 64.9 | 67.4 |
| Crossover (MHz) | 4.45 | 4.58 | 4.10 |

The same split predicts a sag of about 124, 121 and 133 uV per nA at tt, ss_cold and ff_hot with today's OUT load.

## Outcome on the extracted core

A second deck of the same kind, on the extracted core of the model bench's run at tt with IN and N held by sources, reads Gm = 9.31 uS and 129.4 fF on OUT at 0.1 to 1 MHz, so C_L is 24 fF beside Cint's 105.4 fF, as before, and the sag follows Gm. The benches below are `signoff sim` runs of one bench at one corner on 2026-12-21, with the core from its extraction. The lossless runs are of commit 1538b51 (Chold 2 pF), the model runs of commit bc4c22f (Chold 3 pF); Chold does not enter the packet.

| Figure | Limit or target | tt | ss_cold | ff_hot | Before (run C) |
|---|---|---|---|---|---|
| IN's sag, model bench (uV per nA) | about 120 | 134.6 | 139.9 | 134.7 | 190, 185, 210 |
| Packet growth, model bench (fC per nA) | | 0.0162 | 0.0181 | 0.0144 | 0.022 to 0.023 |
| lossless slope error | at most 0.45% (stretch) | 0.465% | 0.479% | 0.507% | 0.629, 0.630, 0.712% |
| inl, model | at most 1 count (stretch) | 1.101 | 1.019 | 0.757 | 1.496, 1.502, 1.094 |
| model_agreement | at most 2% | 0.110% | 0.119% | 0.044% | 0.174, 0.145, 0.194% |
| power over the 5 nA frame, frames bench | at most 1.45 uW (target) | 1.356 uW | | | 1.21 uW |

The INL stretch and the 0.45% lossless target are still missed at tt and ss_cold. Three routes were tried:

1. Recycling stage with thick-oxide mirrors (w=2u and 4u, l=2u): Gm 10.0 uS on the schematic, but the mirror pole near 2 MHz took the CTIA's margin to 52 to 56 degrees. Dropped.
2. Recycling stage with thin-oxide mirrors (w=1u and 2u, l=1u), adopted: the figures above.
3. Mirrors of w=2u and 4u, l=1u: Gm 10.98 uS at tt on the schematic (11% more), with 62.7 degrees of margin, but the mirrors' ratio rises with their width and the CTIA draws 114 nA more, about 0.14 uW, which takes power to about 1.49 uW against the 1.45 uW target. Dropped.

In weak inversion Gm is the stage's whole current over 2nUT, whatever K is, so the recycling stage already spends its cascode current on Gm. A sag of 120 uV per nA needs about 12% more Gm, 0.13 uW more than the power target leaves, or about 14 fF less on OUT. OUT's 24 fF is mostly wire across the core (17 fF), so the remaining route is the shorter OUT of the compact channel layout.

After the event path's benches took the core's extracted wire loads (commit ac514fc, run F in the README), the model bench read an INL of 1.079, 1.012 and 0.346 counts at tt, ss_cold and ff_hot with the same sag and packet growth. The figure moves by tenths of a count with small changes of the timing, because a frame's count is an integer and the charge left on Cint at its edges moves with the timing.
