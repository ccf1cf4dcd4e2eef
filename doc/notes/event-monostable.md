# Event path: comparator output and monostable

The monostable times its pulse and its recovery with two ramps, each a cap_cmim of its own charged by VBPE units. A detector of two thick-oxide inverters turns each ramp's crossing into one edge of a few nanoseconds. At 1.2 V the thick-oxide devices meet in weak inversion, so a detector draws tens of nanoamperes at tt while its ramp crosses (about ten times more at ff_hot). The gates that read a detector are thick-oxide as well, for the same reason, and only gates whose inputs switch in well under a nanosecond are minimum thin-oxide ones. The comparator's output stage is the same detector on its second stage, followed by a minimum thin-oxide inverter that holds COMP.

The block holds no latch and no keeper. Every feedback loop runs through a ramp, so a Newton step cannot set a state that the circuit could not reach in that step (event-latch-flip.md, event-detector-keeper.md).

The comparator and the monostable sit on the channel's VDDE and VSSE, which every bench joins to VDD and VSS outside the channel. The event_path bench feeds them from two sources of its own and measures the charge per event from them.

## Timers

| Timer | Ramp | Charge | Reset | Detector | Interval at tt |
|---|---|---|---|---|---|
| Pulse | 6.6 fF cmim, about 11 fF in all | 3 strings of 4 VBPE units, 18.75 nA | minimum NMOS while the trigger lasts, about 2 ns | PMOS-led, trips near 0.7 V | 444 ns of PHI_D |
| Recovery | 2.3 fF cmim, about 12 fF in all | 2 VBPE units in series, 12.5 nA | 4 VBNE units, 400 nA, while BUSY | NMOS l=2u, trips near 0.7 V | 676 ns from the end of PHI_D to the next trigger in overload |
| Phase wait | the recovery ramp | | | NMOS w=1.5u, trips about 120 mV lower | 15 ns before PHI_D; PHI_A back 498 ns after PHI_D falls, 170 ns before the next trigger in overload |

Each ramp is wired straight to its units, with no switch, and rests at VDD, where the units carry no current. While the recovery ramp is held down, its units feed the sink for the length of the dump.

The pulse detector is PMOS-led (w=0.6u against an NMOS of w=0.15u l=2u). Its trip point falls at the slow, cold corner, where the cmim is 10% larger, and rises at the fast, hot one, so over the twelve crossings the pulse spans about 1.5 to 1 against 1.7 to 1 with an NMOS-led detector.

## Sequence

1. COMP rises while DUMP_EN is high and the recovery ramp is above its detector. FIRE empties the pulse ramp, and BUSY starts pulling the recovery ramp down. PHI_A falls at once.
2. When the recovery ramp has dropped below its detector, the trigger ends and the pulse ramp is released. When it has dropped below the phase detector too, PHI_D and EVENT rise.
3. The pulse ramp reaches its detector. PHI_D and EVENT fall, BUSY falls, and the recovery ramp starts to climb.
4. The phase detector brings PHI_A back, and the recovery detector arms the trigger about 120 mV of ramp later.

If COMP is still high then, the next dump starts at once, so an overload keeps dumping at 0.7 to 1 MHz. DUMP_EN low blocks the trigger and holds PHI_D low.

## Figures

The event_path bench runs the real bias block, CTIA and reset network with the comparator and the monostable each on their own source, with the estimated wire of every inner net (schematic, the configuration's options). Over the twelve crossings and the 20 mismatch samples see doc/crossings.md and doc/mismatch.md.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Dump pulse, shortest and longest (ns) | 443.7, 470.7 | 554.3, 584.8 | 423.4, 447.9 |
| EVENT, shortest (ns) | 443.7 | 554.3 | 423.4 |
| Non-overlap at 0.3 V (ns) | 15.1 | 26.7 | 9.3 |
| Comparator fall delay (ns) | 205 | 165 | 141 |
| Recovery (ns) | 676 | 776 | 618 |
| Charge per event at 0.5, 2, 5 nA (fC) | 15.21, 15.23, 15.27 | 16.76, 16.78, 16.82 | 13.63, 13.65, 13.69 |
| Slope error (%) | 0.398 | 0.384 | 0.428 |
| Overload rate at 50 nA (kHz) | 850 | 718 | 914 |
| Idle current of the event path (nA) | 47.6 | 43.6 | 66.0 |
| Supply charge per event at 5 nA (pC) | 0.134 | 0.108 | 0.290 |
| Monostable mean current at 5 nA (nA) | 36.0 | 26.4 | 93.3 |
| COMP beyond the rails (mV) | 1.7 | 6.1 | 2.1 |
| Solver points a dump | 806 | 779 | 833 |
| CPU (s) | 78 | 72 | 85 |

## COMP

The old comparator drove COMP from a thick-oxide inverter, and the NAND it feeds kicked COMP to 1.398 V, 0.2 V above VDD, at each fire (tt, 125.47 us). A minimum thin-oxide inverter now holds COMP, and the event_path bench prints COMP's largest excursion beyond the rails: 1.7 mV at tt, 6.1 mV at ss_cold, 2.1 mV at ff_hot. With 3 fF of coupling from each of PHI_D, PHI_A and EVENT onto COMP added to the bench at tt, COMP was kicked 192 mV beyond a rail and every figure of the run was unchanged within 0.1% (15.20, 15.22 and 15.26 fC an event, 443.7 ns of pulse), so no dump fired twice.

## Matching

Every timer's current comes from IBIAS through the bias block's reference diode XMR1 (w=1u l=2u, 100 nA), the VBPE sink strings at VBN, the VBPE diode and the units. The VBPE diode and its sink are arrays of 16 unit devices each, about 0.4 and 0.7 mV of offset, and the pulse source is 12 units. Over the 20 samples of `make mismatch` the pulse spreads 7.2% rms. XMR1's offset alone, 2.8 mV in the kit's mismatch model at its size, at a gm/I of 26 per volt, accounts for about 7% of current in every line that VBN sets. XMR1 also sets the CTIA's currents, and a larger diode of the same W/L moves VBN by 2 to 4 mV (a 2 by 2 array) because of its stack's body effect, so it is left to the bias block's owner. With that spread fixed, the 4.5-sigma bounds were met by narrowing the pulse's range over the crossings, 379 to 554 ns and 585 ns in overload: the PMOS-led detector and 400 fF on VBPE took the ratio of the extremes from 1.70 to 1.54, and the bounds in doc/mismatch.md are 255.9 ns for the pulse and EVENT (at least 250) and 769.3 ns for the overload pulse (at most 800).
