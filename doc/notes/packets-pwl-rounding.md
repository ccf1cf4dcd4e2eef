# Packet record with repeated time points

The first frames record wrote the packet PWL with six significant digits. Two pulse corners a few picoseconds apart then rounded to the same time, ngspice warned of non-increasing PWL time points, and the transient stopped with "timestep too small" at the first such pair.

The generator now writes times with ten significant digits and drops a corner whose rounded time does not exceed the one before it. The PWL reader used by the frames post-script fails on a repeated or falling time, so a record like the first one can no longer pass unseen.
