# DUMPI's step onto the monostable

The first build of the new foot failed M3.b twice, at (65.976, 4.79) and (65.404, 4.79). DUMPI leaves the inverters on the track at y 5.00, between the inverters and the comparator, and must step down to the monostable's DUMP_EN pin at y 4.61. Two Via3 only 0.39 um apart would be too close, so the step stays on Metal3. It was first drawn as two tracks with a short Metal3 piece between them, but the track procedure carries every track 0.25 um past its end. The upper track then overhung the lower one east of the step, and the lower one overhung the upper one west of it, each with a gap of 0.09 um.

The step is now drawn as one L of three Metal3 rectangles that end flush with it. After the fix DRC is clean, LVS matches, and DUMPI carries 13.52 fF.
