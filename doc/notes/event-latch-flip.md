# Latches flipped by a Newton step

The second monostable kept its pulse in an SR latch of minimum NAND gates and held each phase high through its own output (PHI_D fed back into the gate that drives it). In the event_path bench at tt, with chgtol=1e-16, the latch was twice found set within one 0.23 ns step while COMP was still at a few microvolts and rising. Once PHI_D and PHI_A switched together in that step, which read as a -0.1 ns gap, and a run with a stronger comparator output stage did the same.

A latch of minimum devices regenerates in a few tens of picoseconds, so for any step longer than that both of its states solve the step's equations. While the comparator's slow, high-gain nodes are crossing, Newton's iterates swing widely, and the latch can settle in its other state. The truncation-error estimate does not reject such a jump, because after a run of long steps it scales with the square of the ratio of the new step to the old one.

The monostable now holds no latch. Its state is the level of three ramps, and every loop runs through one of them, charged by PMOS units at 3.1 or 6.25 nA and pulled down through NMOS units at 100 or 200 nA (or by a minimum NMOS only while the trigger lasts). Flipping such a loop needs tens of nanoseconds of real current, so no step taken near an edge can jump it. The phases are combinational functions of the ramps, with no self-hold.
