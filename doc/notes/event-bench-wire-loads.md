# Wire loads of the event path's benches

The event_path bench simulates the CTIA and reset network as schematics around the comparator and monostable. It loaded OUT with 5 fF of estimate for the dark memory's open switches and carried none of the drawn core's wire, although the README said it did. Its packet slope error therefore read 0.34 to 0.36% where the lossless bench, on the extracted core, read 0.46 to 0.50%. The 17 fF of wire on OUT is most of OUT's load, and OUT's load sets a fifth of IN's sag.

The benches of the event path now share benches/event_channel.inc, which loads IN, OUT and N with 25, 17 and 8 fF read from the core's extraction, as ctia_loop does. In run F (README) the slope error reads 0.38 to 0.42% and every event row is still met, within 7 ns of its figure before the change.

The compact core and the channel's own routes raised these loads. The channel's extraction gives 41.04 fF on IN, 35.72 on OUT, 12.46 on N and 28.46 on G, against 31.94, 21.02, 11.67 and 27.12 in the first core's extraction from which 25, 17, 8 and 27 fF were read. The benches that keep the schematic CTIA (ctia_loop, write_loop, the model's noise bench and the event benches) now carry the same rise on top of the old figures: 34, 32, 9 and 28.5 fF. At tt the CTIA's phase margin reads 69.5 deg against 65.7, the write loop's 58.2 deg against 58.8, and the event path's slope error 0.44% against 0.40%.
