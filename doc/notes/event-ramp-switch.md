# Charge sharing from a switched current source

The timers first switched the unit chain onto the ramp with a PMOS in series. While the timer rests, no current flows and the units' drain and the nodes between them float up to VDD. When the switch closes, that charge lands on the ramp at once. With four units in series (about 2 fF of drains) on a 3 fF ramp the ramp jumped by more than half of the detector threshold, so the recovery lasted 129 ns instead of about 300 ns, and the jump followed the junction capacitances from corner to corner.

Each ramp is now wired straight to its units. A timer rests timed out, with its ramp at VDD, where the units carry no current, and its reset device takes the units' 6.25 nA only while the timer is held, which is during the dump. The ramp no longer jumps when a timer starts. The chain's inner nodes still rest at VDD, and the pulse timer, which is held in reset for only about 10 ns, takes part of their charge onto its ramp at the start. That shortens a pulse from rest by about a quarter against one that starts in overload, where the chain has not come to rest (see event-monostable.md).
