# Detectors with a keeper

The revised detectors first had a keeper: a thick-oxide inverter whose output DONE_B fed a second one, and DONE fed back onto DONE_B through two minimum switches, each in series with a bias device of about 25 nA (VBPE or VBNE). The keeper was meant to turn each crossing into one regenerative edge whose speed the bias current limits.

## What failed

The event_path bench stopped with "timestep too small", naming ibias, at tt on the schematic in three of nine variants of the block, each time at the moment a detector began to regenerate: the comparator's first stage output at 77.05 us and again at 16.23 us, and the recovery detector's first stage at 122.68 us. Each stop came after a run of 15 to 20 ns steps. The same decks ran to the end with a step ceiling of 10 or 15 ns, which the bench does not take (see event-mismatch-sample-stop.md).

## Cause

The node between a keeper switch and its bias device rests at the rail while the switch is open. When DONE flips, that node's charge (about 0.8 fF with the 0.5 fF wire estimate) lands on DONE_B (about 2 fF) through the switch within a fraction of a nanosecond, a step of 0.1 to 0.3 V that is no longer limited by the bias current. The loop then regenerates as fast as a latch of minimum devices, which is the case event-latch-flip.md describes. Moving each bias device next to DONE_B and its switch to the rail removed the step, but the bias device's source then swung the full rail, its gate capacitance kicked VBPE at every crossing, and the supply charge per event rose from 0.147 to 0.174 pC. Smaller bias devices at the rails (w=0.15u) still stopped at 122.68 us.

## Fix

The keepers are gone. Each detector is two thick-oxide inverters, with no feedback: the first stage's weak-inversion gain and the second stage turn a ramp of about 1.5 V/us into an edge of about 5 ns. The gates that read a detector are thick-oxide too (monostable_detector_nand3, _nor2, _oai21, _inverter), so that this edge draws tens of nanoamperes in them rather than microamperes. With these the event_path bench ran at tt with 0.135 pC a event; the corner, crossing and mismatch runs are in event-monostable.md.
