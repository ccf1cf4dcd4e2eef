# Vias at narrow thick-oxide devices

The first hand-wired monostable failed M1.b 38 times and M1.d 22 times. Most of the errors sat at the drains of the thick-oxide devices 0.15 or 0.3 um wide, where a stub took its Via1 straight on the contact (Eu or Ev). Their gate pads are 0.41 um wide and lie 0.305 um from the contact line, so the sideways Via1's Metal1 came 0.12 um from the pad (0.18 um needed). On the minimum devices the via on the contact passed M1.b but its Metal1 covered only 0.063 um2 (0.09 um2 needed). The inner contacts of the split devices (the trigger's NMOS stack, the NOR and OAI pairs) carried only the generator's 0.04 um2 of Metal1.

The fixes are in draw::stub and cells.tcl:

- A new terminal, Ew (and Ow, Ckw), puts the Via1 0.45 um beside the contact on the side away from the gate and runs Metal2 across the device to the channel. Every drain of a thick-oxide device narrower than 0.6 um uses it. Its Metal1 first ran 0.15 um past the contact towards the gate and failed M1.b 46 times, so it now stops at the contact's own edge.
- Ev on a contact narrower than 0.5 um adds 0.3 um of Metal1 on the side away from the gate. Wider contacts are unchanged, so the core and the bias build exactly as before (checked with KLayout's layout comparison).
- cells::patch grows an unwired inner contact to 0.14 um2 on the side away from the gate.

The recovery detectors' first PMOS were first drawn as one device of two 0.15 um fingers with joined gates. The generator runs the joining Metal1 bar 0.305 um above the middle contact, which failed M1.b there. The two fingers now have split gates, joined by a Metal1 bridge at the height of the gate via (cells::gates).

After the circuit revision the pulse detector's first NMOS became 0.15/2 um and its drain via failed M1.b once more, and it now uses Ow too. Both event cells pass DRC.
