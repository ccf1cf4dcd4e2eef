# Frozen noise and the dark memory's capacitors

## Change

Chold grew from 1 pF (25.8 um square) to 2 pF (36.5 um square), and then to 3 pF (44.7 um square) for the recycling input stage (below), and the loop capacitor from five 50 fF units to five 100 fF units (8.16 um square), 0.5 pF in all. Nothing else in the dark memory changed. In the core layout Chold keeps its foot, its tab and its VSS ring and grows east and north. The loop capacitor is still one row of five units on one plate pair above Chold, now ending flush with Chold's ring and reaching west over C_AZ, so its plates' risers stay where they were. The core grew from 128.15 x 80.53 um to 133.90 x 93.62 um (10320 to 12536 um2).

The extraction puts 23.4 fF of wiring on G against 18.5 fF before, mostly the longer edge of Chold's top plate against its ring, so the write_loop bench now loads G with 23 fF.

## Why capacitance

The noise that hold freezes on G is set by capacitance, not by transconductance. The OTA's noise reaches G over the OTA's own band while the write switch is closed, and the share that freezes is about gamma'·(1 + C_IN/C_loop)·kT/C_OUT, where Chold is most of C_OUT. The copier's channel noise and the detector's shot noise are followed by the write loop up to its bandwidth, and each freezes as about sqrt(q·I·gm/(2·C_loop)) in copier current. A larger Chold lowers the first term, and a larger loop capacitor lowers all three. Chold at 2 pF also halves the hold step on G.

## Runs

The bench runs below are `signoff sim` of one bench on 2026-12-21, with the schematic bias, comparator and monostable. "Schematic" is with `--schematic`; "extracted" is the core from its layout after this change. The darkres figures are the residual, the frozen noise in rms, and the calibration (residual plus 3 sigma).

| Bench | Corner | idark | Core | Residual (pA) | Noise rms (pA) | Calibration (pA) |
|---|---|---|---|---|---|---|
| darkres | ff_hot | 4n | schematic | 12.94 | 17.95 | 66.79 |
| darkres | ff_hot | 4n | extracted | 14.57 | 17.93 | 68.36 |
| darkres | ff_hot | 0.5n | extracted | 4.18 | 2.41 | 11.40 |
| darkres | tt | 4n | extracted | 10.18 | 18.69 | 66.25 |
| darkres | tt | 0.5n | extracted | 5.12 | 2.52 | 12.68 |
| darkres | ss_cold | 4n | extracted | 7.86 | 19.59 | 66.62 |
| darkres | ss_cold | 0.5n | extracted | 9.05 | 2.80 | 17.44 |
| darkres, mismatch sample 1 | tt | 4n | extracted | 10.71 | 18.73 | 66.89 |
| darkres, mismatch sample 2 | tt | 4n | extracted | 11.88 | 18.98 | 68.81 |
| darkres, mismatch sample 3 | tt | 4n | extracted | 12.68 | 19.84 | 72.19 |
| darkres, mismatch sample 4 | tt | 4n | extracted | 11.78 | 20.05 | 71.93 |

Before the change the same ff_hot bench on the schematic read 24.1 pA rms and 95.5 pA of calibration.

The write_loop bench's phase margin is 78.2 to 78.6 deg at 0.5 nA and 56.6 to 59.1 deg at 4 nA over the three corners, the least at ff_hot and 4 nA (with the 23 fF wire load on G; 56.6 deg with 18 fF too). The startup bench reads 167.25 us at every corner and both dark currents on the extracted core, with a net input current in acquisition from -7.8 to 10.7 pA; on the schematic at ss_cold and 0.5 nA it reads 167.25 us and -7.3 pA. The 0.5 nA write settles at ss_cold within the write: its residual is 9.0 pA. The core's own sign-off, `signoff run signoff/core.toml` on the same day, ended in SIGNOFF PASS: zero DRC errors, LVS matched, and core_residual from 3.9 to 9.6 pA over the three corners and both dark currents, with the planted fault still caught.

## With the recycling input stage

The CTIA's recycling input stage (note Split of IN's sag, and the recycling input stage) raised the OTA's share of the frozen noise, as the plan expected: its white part on G at ff_hot and 4 nA grew from 155 to 192 uV, and the stage's small thin-oxide mirrors added about 100 uV of flicker noise below 1 kHz. With Chold at 2 pF the dark calibration at ff_hot and 4 nA read 85.46 pA on the extracted core, and 86.2 to 91.1 pA over the four mismatch samples, against the 85 pA target. On the schematic at ff_hot and 4 nA (darkres, no mismatch samples), against 82.98 pA for that design, a 1 pF loop capacitor read 76.86 pA and a 3 pF Chold 74.62 pA. The loop capacitor's gain rests on its reaching steady state, and at 1 pF and 4 nA its loop time constant is about 10 us against the 20 us it is in the loop, so Chold went to 3 pF. The core grew to 142.10 x 102.32 um (14540 um2), and G carries 27 fF of wire, which the write_loop bench now uses.

| darkres, extracted core, Chold 3 pF | tt | ss_cold | ff_hot |
|---|---|---|---|
| Residual at 0.5 / 4 nA (pA) | 1.40 / 8.50 | 0.67 / 7.60 | 1.57 / 12.13 |
| Frozen noise at 0.5 / 4 nA (pA rms) | 2.92 / 21.36 | 3.06 / 21.42 | 2.89 / 21.26 |
| dark_calibration at 0.5 / 4 nA (pA) | 10.15 / 72.59 | 9.84 / 71.87 | 10.25 / 75.92 |
| dark_calibration at 4 nA, four mismatch samples (pA) | 71.76 to 79.15 | 70.70 to 79.59 | 74.76 to 80.34 |

These are `signoff sim` runs of commit bc4c22f on 2026-12-21. The write loop's margin is 79.5 to 79.6 deg at 0.5 nA and 57.9 to 59.8 deg at 4 nA, and the startup bench reads 167.25 us at every corner and both dark currents, with 0.7 to 9.4 pA of net input current in acquisition.

## Failures met

The first darkres and startup runs stopped before simulating, because the controller's Icarus image was missing from the fresh build folder. `make rtl` builds it; the benches then ran.
