# Timestep collapse at the dumps

The first runs of the whole channel stopped with "timestep too small" a few hundred microseconds in, always at a dump, with ngspice naming VREF (or PHI_A) as the node in trouble. The failing time moved from run to run with the maximum step and the options, so it was a numerical failure and not a circuit that stops working. Neither a 2 pF load on VREF and VTH, a stiffer VREF, longer phase-sense gates, rshunt, more Newton iterations (itl4=100) nor a smaller maximum step (20 ns) removed it with second-order gear.

The failure follows the monostable. With the reset network taken off IN, and then taken out altogether so that the monostable fires back to back in overload, second-order gear still stopped a few pulses in, at a pulse edge where a timer's sense node is released or the pulse latch is cleared. Delaying the timers' start by two gates, a keeper on the timer output and wider gates moved the failure but did not remove it. The node that ngspice names is only the first one that fails its convergence test, so "vref" says little.

The cause is in the integration method as much as in the circuit. Second-order gear, and the trapezoidal rule, step across the monostable's regenerative edges and the phase switches that tie Creset to VREF within picoseconds, and Newton then finds no solution however short the step. With the trapezoidal rule a ringing step can also set the pulse latch with no trigger, which shows as a second dump about 670 ns after the first.

Every deck now runs with first-order gear (maxord=1), trtol=1, gmin=1e-15 and abstol=1e-14, set once in the configuration's [spice] options. Backward Euler is L-stable, so the edges neither ring nor stall, and it still conserves charge on the capacitors, which is what the counting rows measure. It costs run time: the frames record, with its 1100 packets and about 100 dumps, took over 30 minutes at tt, and the longest benches set the CI time. A monostable whose edges second-order gear can follow is the fix to look for, since it would bring the frames bench back to a few minutes.

The power-up benches start with uic, since the supplies ramp from zero and an operating point at zero supply only converged through ngspice's transient fallback.

The monostable has since been rebuilt without latches (event-monostable.md), and every deck now runs with second-order gear at the configuration's reltol=1e-4 and chgtol=1e-16, with no maxord, trtol, gmin or abstol. The cost of that is in event-run-cost.md.
