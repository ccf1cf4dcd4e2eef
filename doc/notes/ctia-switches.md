# Auto-zero switches

Thick-oxide switches (sg13_hv_nmos) with half-width dummies did not settle within the 10 us auto-zero at ss_cold. With 1.08 V on the gate and 0.35 V on the channel they are barely above threshold, and IN was still 1.9 mV from VREF when AZ fell.

The switches are now thin oxide, with no dummy on N. A T switch joins OUT to N, and its middle node is held at VREF while AZ is low, so the device facing N has almost no voltage across it. The 0.1 fC that this minimum-size device leaves on N shifts IN by about 0.15 mV at tt. The switch from IN to VREF has the same size.
