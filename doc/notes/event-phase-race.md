# Gap timer races

With a timer that measured how long PHI_A had been high, and that had to stay above its threshold until the recovery ramp took over, a fast first step of its reset (the charge of the empty unit stack below it) dropped it within 5 ns, before the recovery ramp did. The trigger ended early and the pulse was cut off after a few nanoseconds. In overload the same timer had only just crossed its threshold when the next trigger came, so PHI_A glitched high for 1.3 ns inside the gap.

A gap taken from the recovery ramp's own reset had the same fault in overload. The recovery ramp has only just passed its threshold when the next trigger comes, so it drops back within 2.6 ns instead of about 10 ns.

The trigger now hands over to the recovery ramp with no race. The run condition is "not yet recovered, or triggering", and both terms come from the same node. The gap before PHI_D comes from the phase timer, whose ramp has climbed to VDD long before any trigger, so its 100 nA reset always takes about 10 ns to reach the threshold. The same ramp brings PHI_A back after the dump, which also sets how long PHI_A stays high before an overload dumps again.
