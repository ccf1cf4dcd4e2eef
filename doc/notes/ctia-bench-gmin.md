# Loop bench operating point

At ss_cold the ctia_loop bench first found OUT at 0.73 V instead of VREF, and the gain it printed moved with the state. The cause was ngspice's default gmin. It puts 1 pS across every junction, so 0.35 pA leaked from N and dropped 0.38 V across the 1 TOhm resistor from N to OUT.

The bench now sets gmin=1e-16. OUT then sits within 3 mV of VREF at tt and ss_cold, and 26 mV above it at ff_hot, where 25 fA of real junction leakage flows through the same resistor. Any bench that defines the integrator's operating point through very large resistors needs the same option.
