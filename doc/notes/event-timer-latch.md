# Timer regeneration latch

The timers first had a latch on their done node: an NMOS gated by the timer output, enabled by START, pulled the done node down against a 25 nA keeper. When the recovery timer started, that latch sometimes set at once in simulation, and whether it did depended on the time step, since the 25 nA keeper was all that held it. READY rose at the end of the pulse, the pulse latch was set again while the pulse timer still reported done, and Q and Q_B both stayed high with no further dumps.

The latch is gone. The done node is now driven by an NMOS on the detector output against a 25 nA PMOS unit, so its slow edge draws at most that current and the timer has no state of its own besides its ramp.

The timers that replaced these have no latch at all (see event-latch-flip.md).
