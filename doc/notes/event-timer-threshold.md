# Monostable timer threshold

The first pulse timer charged its ramp from VSS with one PMOS unit and ended the pulse when an NMOS on the ramp passed 25 nA. That threshold is a gate voltage at low current, 0.06 V at ff_hot and 0.25 V at ss_cold, so the pulse would have spread by a factor of four over the corners.

The ramp now runs up to within about 120 mV of VDD. A PMOS with its gate at VBP and its source on the ramp only conducts there, since VBP sits one PMOS gate-source voltage below VDD, so the pulse scales with VDD and the ramp capacitance. It measured 419 ns at ff_hot, 426 ns at tt and 427 ns at ss_cold.

A 15 nA keeper on the detector output stalled the ramp at VDD less 43 mV, where the ramp source had lost its headroom and could no longer beat the keeper. The detector output is now a dynamic node that is reset low and charged only by ramp current, so there is nothing for the ramp to beat.

The present timers stop well below VDD. Each detects its ramp with a thick-oxide inverter whose threshold stays near VDD/2 (see event-monostable.md).
