# Hold edge of the write switch

With N and G clear of the switching nets, the extracted core still read 25 pA of residual at ss_cold and 4 nA. The cause was the edge that opens the write switch. At hold, SW falls and SWB rises by VSW within a few nanoseconds, and how MS's charge divides between G and OUT depends on the shape of those edges. Wiring changed the edges in three ways.

- SW coupled 1.1 fF to OUT, 1.2 fF to TOPL and 0.5 fF to IN, because its trunk ran beside theirs. Removing these couplings from that netlist took the residual from 25 to 11 pA.
- SW and SWB swing in opposite directions, so equal couplings into a node cancel, as MS and its dummy MD do. In one revision, with the pre-layout model on every device, removing SW's parasitics alone lowered the residual at tt from 22 to 17 pA, while removing SWB's alone raised it to 27 pA.
- SAMPLE, SAMPLE_B, SLOW and SLOW_B ran on adjacent tracks in channel 1, with SAMPLE_B beside VDD. The channel drives them with minimum inverters, so these couplings slowed the edge that turns LN2 on. With the kit's pre-layout gate model on every device, removing only them took tt from 21 to 4 pA.

The level shifter now sits in the switch row directly under MS and MD. Its loads LP1 and LP2 are upright, so their gates and drains rise to SW and SWB in channel 2, and the pull-downs' sources drop to channel 1. The trunks of SW and SWB are 11 and 13 um long. They run two tracks apart, behind a VSS track from IN, and couple about equally into OUT and IN. The four hold controls are on alternate tracks in channel 1, with VDD at the top of the channel.

Each figure in the Before column is from the revision in which that problem was found.

| Coupling | Before (fF) | Now (fF) |
|---|---|---|
| SW to OUT, SWB to OUT | 1.116, 0.083 | 0.177, 0.181 |
| SW to IN, SWB to IN | 0.495, 0.002 | 0.258, 0.214 |
| SW to TOPL | 1.229 | 0 |
| SAMPLE to SAMPLE_B | 0.801 | 0.294 |
| SAMPLE_B to VDD | 1.794 | 0.718 |

The edge also depends on the device models. The extracted netlist carries `pre_layout=0`, which shortens the gate overlap and drops the fringe term `cfrw` (0.12 fF per thick-oxide NMOS). The extracted wiring does not make up for it: it adds only 0.04 fF between SAMPLE and SWB, across LN1. With `pre_layout=1` on the four level-shifter transistors alone, the extracted netlist without wiring goes from 32.9 to 5.6 pA at tt and 4 nA. With `pre_layout=1` on every device and no wiring, it matches the schematic within 0.1 pA. Part of the residual that signoff reports is therefore a model effect. Compare layout revisions at every corner, because a change can help one corner and hurt another.
