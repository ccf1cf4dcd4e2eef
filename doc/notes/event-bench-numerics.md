# Event path bench integration

With ngspice's second-order gear the event path run stopped with "timestep too small" on the comparator's firing edge or at the end of a pulse, reported on node vbn or vbp. With the trapezoidal method the same edges rang by a millivolt, and a ringing step set the pulse latch with no trigger, which showed as a second dump 670 ns after the first.

The bench now sets maxord=1 and trtol=1. First-order steps do not ring and the tight truncation control keeps a step from jumping a latch. With those alone the 2 nA run at ss_cold still stopped once at the end of a pulse, so the bench also sets gmin=1e-15 and abstol=1e-14. At tt the full run takes about ten minutes on one thread.
