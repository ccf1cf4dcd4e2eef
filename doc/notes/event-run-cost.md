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

## After the revised event path

The event_path bench now prints dump_points, the accepted time points that a dump adds: those from 100 ns before each trigger in the DC steps to 1.4 us after it, less what the quiet window at 6 to 12 us takes in the same span. The old monostable's record at tt gives 765 points a dump (17964 in the whole record, 75 s of CPU). The revised one gives 806 at tt, 779 at ss_cold and 776 at ff_1v08_70c (78, 68 and 77 s).

The count did not fall, although a dump now has about 36 node transitions where it had about 46. A single detector on a ramp, simulated alone with the configuration's options, takes 75 to 95 points at each crossing whether it is the old chain of three inverters, a detector with a keeper or the present one, and an input step of 1 ns costs as much as a slow ramp. The points follow the number of separate moments at which something crosses in a dump (the trigger, PHI_D after the phase wait, the comparator's fall, the pulse's end, PHI_A's return and the recovery), and the dump needs each of them. The same single detector takes half the points with chgtol=1e-15 and a third fewer with reltol=1e-3, which is the configuration's choice (event-bench-numerics.md) and is not changed here.

The frames bench with the revised event path (`signoff sim signoff/chargecount.toml frames --corner tt`, extracted core) took 136, 377 and 1002 s of CPU for its 0.5, 2 and 5 nA records, 25 CPU minutes against 28 before (173, 466 and 1036 s), at 1.362 uW and a count error of 0.06.
