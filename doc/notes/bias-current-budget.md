# Static current against the budget

The first cut drew 781 nA in the CTIA and the bias together against their 760 nA, and 36 nA in the monostable against its 20 nA share.

The bias and the CTIA come from an operating point of their schematics, each block on a supply of its own (CTIA in acquisition, held at its DC point by the 1 TOhm paths of the ctia_loop bench), run by hand on 2026-12-21 with the configuration's options. The comparator and the monostable idle together come from the event_path bench's idle_na in run C of the README:

| Block | Budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Bias, beside the 100 nA reference | 60 nA | 108 nA | 93 nA | 118 nA |
| CTIA | 700 nA | 724 nA | 676 nA | 779 nA |
| Comparator and monostable, idle | 100 nA and 20 nA average | 50.4 nA | 45.7 nA | 71.3 nA |

Cause. The CTIA's tail and sinks mirror VBP and VBN at drain voltages other than the bias's diodes', which puts 3.4% more in the OTA at tt. The bias carries 50 nA more than the plan since the comparator and the monostable got their own lines, VBPE and VBNE (see bias-event-lines.md). The comparator's stages were sized below their share.

What the budget is for. The sum is about 982 nA at tt against the plan's 980 nA of static current, and the power row, which is the specification's, is met: see the frames figure in the README. The CTIA's excess is left, since a smaller tail would lower the input pair's gm, which the lossless row needs at 70 C.

The monostable now draws almost nothing between events. In run C of the README (the event_path bench, schematic blocks) it averages 19.2 nA at 5 nA input at tt, within its 20 nA share, 13.0 nA at ss_cold and 88.1 nA at ff_hot, where its thick-oxide detectors conduct about thirteen times more while a ramp crosses them (event-monostable.md). The 36 nA of the first cut came from latches and a ramp held near VDD, which are gone. The share is a tt figure, as the power row is, so ff_hot is left as it is.
