# Overload pulse and the pulse ramp's reset

With the pulse ramp emptied through three 0.3 um NMOS in series gated by COMP, DUMP_EN and RECOVERED (the trigger's own stack, to save the FIRE inverter), the event_path bench at tt measured 435 ns of dump pulse and 536 ns in overload, 23% longer. The old monostable's overload pulse was 73% longer, for the charge that its eight-unit chains' inner nodes no longer shared with the ramp.

VBPE told why. Each reset took the 12-unit pulse source's drains from VDD to ground in about 0.6 ns and kicked VBPE down by 6 to 7 mV through their gate capacitance. The 25 nA diode brings VBPE back in about 1.5 us, so in overload, with a trigger every 1.1 us, VBPE sat 4 to 6 mV from its rest level in the wrong direction for the next pulse, and every unit on the line carried about 15% less. A 400 fF decoupling capacitor in place of the 200 fF one only slowed the drift.

The ramp is now reset through the FIRE inverter and one minimum NMOS, which empties it in about 2 ns. The same bench then read 405 and 446 ns, 10% apart, and 390 and 433 ns after the later detector changes. Over the crossings the overload pulse is 7 to 18% longer than the shortest (doc/crossings.md).
