# Phase non-overlap

With two l=0.5u inverters sensing each phase, PHI_A rose through 0.3 V 0.25 ns before PHI_D had fallen through it at 20 nA, so the switches of both phases could conduct together.

Two l=2u inverters gave 2.4 ns of gap, but their gate capacitance cost 46 fC an event, which is 15 nA at 5 nA input. The sense inverters are now l=1u, which gives 0.77 ns at tt, 0.67 ns at ff_hot and 1.0 ns at ss_cold for about 23 fC an event. The gap is measured at 0.3 V, where the switch gates are still below their sources.

The present monostable takes its gap from the phase timer instead of sense inverters (see event-monostable.md).
