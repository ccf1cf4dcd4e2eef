# Integrator fixture start point

The event path bench first took OUT to start at 0.35 V and found 14.45 fC an event at 5 nA. The only DC path of the fixture's virtual ground is 1 GOhm to VREF, so tens of femtoamperes of junction leakage and gmin shift it, and the fixture's gain of 1e4 put OUT at 0.42 V at tt and 0.84 V at ff_hot at time zero.

The charge balance now reads OUT at time zero. The packet then measures 15.26 fC at every current at tt, which is the 101.7 fF of Creset (the cmim perimeter term adds 1.7%) times 150 mV.

The event_path bench no longer uses this fixture. It runs the real CTIA and takes the charge per event from the event rates, which no start level of OUT affects.
