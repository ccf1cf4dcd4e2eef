# One mismatch sample of the event path stops ngspice

Closed by the revised event path (see the last section). `make mismatch` runs the event_path bench for 20 fixed-seed samples at tt. On commit 43e180d, sample 14 stops at 77.55 us with "timestep too small; trouble with node ibias", while the comparator's output chain switches for an event at 0.5 nA. The other 19 samples, and the four samples of the configuration's own mismatch rows, run to the end. doc/mismatch.md keeps the failure, and signoff/pending lists it.

What was seen in the saved waveforms of sample 14: THIRD, the comparator's first detector output, rose at about 0.5 V/ns and pushed FOURTH 1.6 mV above VDD through the next detector's gate-drain capacitance in the last accepted points. IBIAS and the bias lines had not moved. ibias is the first node after the supplies in the deck's node list, so the message may name it for a Newton failure elsewhere.

Attempts, each a full `make mismatch` (20 samples) unless said otherwise:

| Attempt | Outcome |
|---|---|
| 1 fF of estimated wiring on each inner net of the comparator (FIRST, SECOND, THIRD, FOURTH) | sample 14 ran through; samples 3 (43.6 us), 9 (113 us) and 15 (initial time point) stopped instead, each naming ibias |
| 100 fF from IBIAS to VSS in the bias block, without the comparator wiring | samples 3, 9, 14 and 15 of the previous draw ran through when rerun by hand; in the full sweep sample 9 stopped at 120.5 us, naming ibias (the by-hand runs had the capacitor at the end of the block; an added device can change the draws of the devices after it, so the samples of the sweep were other circuits) |
| junction areas and perimeters (0.34 um of diffusion beside the gate) on the thick-oxide detectors of the comparator and the monostable, on commit 05c1361 | sample 14 ran through by hand and in the sweep; samples 4 and 9 then found no operating point ("transient op failed, timestep too small", naming ibias at the initial time point), and sample 4 is one of the configuration's own four, so CI would have failed |
| sample 14 with a 10 ns or 5 ns step limit, or a 13 TOhm shunt on every node, by hand | ran to the end |

None of the three circuit changes removed the failure; each moved it to other samples, so all three were dropped and the design is that of commit 43e180d. In the third, `make corners` on the same commit met every row at the crossings, but the event_path bench's own sample 4 stopped there too. The step limit and the shunt are not taken either, because they would hide the failure rather than mend it. A failure that moves from sample to sample with any change of the draw, and that names the first node of the list, points at a Newton step that finds no solution at one edge of a fast node with almost no charge: the detectors' outputs in the comparator and the monostable. A redesign of those chains with fewer nanosecond edges is the same work that the frames record's run cost needs (event-run-cost.md), and is left for it.

## With the core's wire loads

Once the event path's benches loaded IN, OUT and N with the core's extracted wire (commit ac514fc), sample 14 ran to the end and sample 6 stopped instead, at 14.99 us in the 0.5 nA step, again with ngspice naming ibias. The other 19 samples met every row (doc/mismatch.md). As with the attempts above, a small change of the bench moved the stop to another sample. Sample 6's waveforms were not examined. The revised detector chains that come with drawing the channel are the fix that remains.

## With the revised event path

The comparator and the monostable were rebuilt with two-stage detectors, cmim ramps and thick-oxide gates on the detectors' outputs (event-monostable.md), and the event_path bench carries estimated wire on every inner net of both blocks and junction areas on every device. A version with keepers on the detectors stopped at tt itself, in three of nine variants (event-detector-keeper.md). The version without keepers ran all 20 samples of `make mismatch` and met every row in each, and ran all twelve points of `make corners`, in two successive sizings (doc/mismatch.md, doc/crossings.md). Sample 6 is no longer listed in signoff/pending.
