# Input node capacitance

Moving the reset switches to the west end of the core, under the drop from Creset, first carried IN along a 90 um trunk on the track next to VREF's. IN rose from 27 fF of wiring to 46 fF, 14 fF of it to VREF, which raises the noise gain of the integrator.

The reset switch MBD now takes IN from the array's Metal5 strap, which runs on west past Cint to a riser over the switch. IN's trunk spans only the switches from SC2 to MLI, two tracks from VREF. IN now has 31.6 fF, of which 1.6 fF is to VREF. The trunk lies two tracks above OUT's, so OUT to IN rose from 2.1 to 3.6 fF, which adds 1.5 fF to Cint.
