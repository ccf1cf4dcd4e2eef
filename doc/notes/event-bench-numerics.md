# Event path bench numerics

The event_path bench runs with the configuration's method=gear reltol=1e-4 chgtol=1e-16 at the default order, and adds a step ceiling of 20 ns (tran 20n) of its own. It sets no maxord, trtol, gmin or abstol. The chgtol was first the bench's own setting and is now the configuration's, because the channel benches stop at the first dump without it (event-run-cost.md).

## Charge tolerance

ngspice's default chgtol of 1e-14 C is larger than the charge of every node in the event path. A phase node of about 4 fF swinging 1.2 V carries 5 fC, so the truncation-error check never shortened a step at a logic edge, and steps of 20 to 100 ns carried whole sequences of edges. In a monostable bench at ss_cold that measured the non-overlap as -1.2 ns, against 95 ns with the step held to 1 ns. Over fifteen runs of an earlier version of the monostable on its own, with ideal bias voltages (three corners, five step ceilings), the default stopped with "timestep too small" five times, chgtol=1e-15 once and chgtol=1e-16 never, and only 1e-16 gave the same figures at every step ceiling.

## Step ceiling

With tran 100n the whole bench still stopped with "timestep too small" in two of six corner runs. Each time a slow detector input (the pulse ramp in overload, or the comparator's second stage at 0.5 nA) reached its threshold after a run of 60 to 100 ns steps. Nothing before such an edge moves fast enough for the truncation check to shorten the step, and Newton then has to carry the detector and every gate behind it within one step, which it fails to do. The same tt deck passed with ceilings of 15, 20, 25, 30 and 40 ns. A ceiling of 20 ns cost 10 to 20 s of CPU per corner run, and a run now takes 80 to 120 s.
