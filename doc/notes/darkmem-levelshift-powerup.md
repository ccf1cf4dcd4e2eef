# Level shifter at power-up

With second-order gear the core_write bench stopped at ss_cold with "timestep too small" 5.95 us into the supply ramp, at VDD = 0.64 V. At that point SW sat at VSW and SWB near 0.14 V, so the write switch was closed although SAMPLE was low. The thick-oxide pull-downs cannot act while VDD is below their threshold, so the cross-coupled loads had chosen the state from the nodes' capacitance alone, and the latch was about to flip on a nanoampere pull-down as VDD rose.

A 9 fF cap_cmim from SWB to VSW now lifts SWB with VSW during the ramp, so the latch starts with the write switch open and never flips on the ramp. The bench then ran at ss_cold, tt and ff_hot with second-order gear.
