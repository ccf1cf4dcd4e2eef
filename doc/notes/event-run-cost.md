# Run cost of the event path in the channel

The plan counted 8 CPU minutes for the frames record at tt. With the latch-free monostable and second-order gear it takes about 40 (run named in the README). Each dump costs about 1600 solver points against about 100 for a quiet 10 us: a cascade of some forty gate and detector transitions, each resolved in picosecond steps, and about a fifth of the steps are rejected by the truncation check. Each of the 1113 detector packets adds about 60 points at its four PWL corners. A point costs about 3 ms of device evaluation for the 230 PSP transistors of the channel and its logic cells.

Attempts, each on copies of the frames or lossless record (0 to 380 us, schematic blocks with the extracted core, tt) or on the event_path bench at the three corners:

| Attempt | Points or time | Outcome |
|---|---|---|
| chgtol=1e-14, ngspice's default | 2674 points to 250 us | stops with "timestep too small" at the first dump (201.6 us) |
| chgtol=1e-15 | 62 s against 106 s to 250 us | event_path stops with "timestep too small" at all three corners |
| chgtol=3e-16 | 17% fewer points than 1e-16 | not pursued alone |
| reltol=1e-3 | 43% fewer points to 380 us | event_path stops with "timestep too small" at tt and ff_hot |
| bypass=1 | 5% less CPU on event_path | kept out, too small to matter |
| 1 fF of wire on every inner node of the monostable and comparator | 10% less CPU on event_path | kept out |
| itl4=40 | the same points and iterations | Newton was not the limit |

Every failure above stops where a slow node crosses a thick-oxide detector (the comparator's second stage, a timer ramp) or where the CTIA's fold node moves during a dump, after a long step. The tighter charge tolerance keeps the steps short there, and the runs at chgtol=1e-16 and reltol=1e-4 have not failed at any corner. Fewer transitions a dump, or detectors whose crossing is a single fast edge, would bring the cost down, which needs a further monostable design. Until then the frames record sets the CI time and stands in signoff/pending.
