# Input node capacitance

Moving the reset switches to the west end of the core, under the drop from Creset, first carried IN along a 90 um trunk on the track next to VREF's. IN rose from 27 fF of wiring to 46 fF, 14 fF of it to VREF, which raises the noise gain of the integrator.

The reset switch MBD now takes IN from the array's Metal5 strap, which runs on west past Cint to a riser over the switch. IN's trunk spans only the switches from SC2 to MLI, two tracks from VREF. IN now has 31.6 fF, of which 1.6 fF is to VREF. The trunk lies two tracks above OUT's, so OUT to IN rose from 2.1 to 3.6 fF, which adds 1.5 fF to Cint.

## C_AZ over the OTA

In the compact core C_AZ lies over the OTA, so IN's bottom plate sees the OTA's wires. The first build put IN at 48.64 fF. The wires closest to the plate gave most of it: the Metal4 links of the OTA's nets under the plate, VBP's pin drop along its west edge, the tail's trunks in the channel under its top edge, and VREF's trunk and link beside IN's. IN picked up 3.9 fF to TAIL, 3.0 fF to VBP, 5.3 fF to VREF and 1.1 to 1.8 fF each to FOLDL, FOLDR, MIRROR, DIODEL and DIODER.

The tail's sources and drains now rise into the channel above it, VBP runs east under the dummy row to its pin, IN's trunk in the switch column has a free track on each side, SN2's gate is led away from the plate's edge, and C_AZ moved 0.6 um down, away from the tail's gate line.

| IN | First build (fF) | Now (fF) |
|---|---|---|
| Total | 48.64 | 41.04 |
| to TAIL | 3.88 | 1.76 |
| to VBP | 3.03 | 1.36 |
| to VREF | 5.31 | 2.29 |
| to AZ | 0.11 | 0.17 |

The links of FOLDL, FOLDR, MIRROR, DIODEL and DIODER between the OTA's channels still run under the plate and put 7.5 fF on IN. Removing them needs the OTA's rows reordered, so that the pair's drains, the recycling mirrors and the cascodes' sources meet in one channel.
