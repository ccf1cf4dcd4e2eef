# Via stacks of the channel's wiring

Two DRC failures came from via stacks that the channel drew over, or beside, the core's own wiring.

The first build with SLOW_B and SAMPLE_B on Metal5 failed M3.d and M4.d (0.144 um2) at (70.735, 37.95) and (79.045, 39.15). Each Metal5 line drops into its Metal2 core pin through a Via4, Via3 and Via2 stack, and the Metal3 and Metal4 between the cuts were only the 0.3 um pads of the vias (0.09 um2). The pads were first grown to 0.42 um squares, as in the core. On the top level that failed M3.b at (77.245, 39.435), because the square came 0.15 um from the core's VDD rail. Both pads are now 0.6 x 0.3 um and lie along the level.

The VSS columns on both sides of OUT's drop first stood at x 87.2 and 88.7, each with a Via3 to the core's VSS rail. The west one failed V3.b at (87.1, 40.26), 0.20 um from the Via3 of the core's own VSS tie at x 87.0 (0.22 um needed). The column now lies on that tie and takes no via of its own at the rail.
