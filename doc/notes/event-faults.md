# Planted faults on the revised monostable

Both faults that patch circuits/monostable.spice were first carried over line for line, and neither was caught.

With PHI_D's gate reading VDD in place of the phase wait (phase_wait_bypassed), the smallest gap was still 10.3 ns at tt, 21.8 ns at ss_cold and 4.6 ns at ff_hot. PHI_D also waits for ACTIVE, which rises only when the recovery ramp has dropped below its detector, and that drop takes as long as the phase wait. The fault now has the gate read BUSY in place of both ACTIVE and the phase wait, so PHI_D rises with the trigger while PHI_A falls, and the event_path bench reads 0.057 ns of gap at tt against the 2 ns row.

With the last unit of one pulse string fed from VDD (pulse_unit_from_vdd), the pulse fell from 444 to 230 ns at tt and the model agreed with the transistors within 0.69% (0.64% at ss_cold), well inside the 2% row. A pulse of 230 ns still leaves the CTIA about three settling constants to take the packet. The fault now feeds the last unit of all three strings from VDD, so the ramp charges at 75 nA: the pulse is 126, 155 and 115 ns at tt, ss_cold and ff_hot, and the model misses by 1.61, 2.58 and 1.65%. Only ss_cold crosses the row, so the catch rests on one corner.

`signoff run signoff/chargecount.toml --only faults -j 4` ran both patched rows at the three corners, with the figures above (0.071, 0.138 and 0.057 ns of gap; 1.61, 2.58 and 1.65% of model error), but the check itself ended in an error after 60 minutes: its clean reference run of the whole specification, one bench after another, had reached only lossless, darkres and startup. In a full `signoff run` the clean figures come from the run itself.
