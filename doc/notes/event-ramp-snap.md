# Feedback onto the timing ramp

A first attempt at the new timers detected the ramp with a thick-oxide inverter and fed its output back to a minimum PMOS that pulled the ramp to VDD, so that the slow crossing became one fast edge. With second-order gear this stopped with "timestep too small" at ss_cold as the feedback began to conduct, and where it ran, a gap timer was found tripped within one 2.7 ns step (a -1.2 ns non-overlap at ss_cold against 95 ns with the step held to 1 ns). With chgtol=1e-16 it still stopped in six of fifteen runs (three corners, five step ceilings) and gave a negative gap in two more. Feeding the kick straight onto the ramp instead of through its switch failed in the same way.

The loop starts to regenerate from the few nanoamperes that the detector conducts at its threshold, which is the latch driven by nanoamperes that the first cut already had. The timers now have no feedback. Three thick-oxide inverters in a row sharpen the edge instead, and the monostable's loops all pass through a ramp (see event-latch-flip.md).
