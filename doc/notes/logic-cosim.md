# Controller co-simulation in ngspice

The frame controller runs in ngspice through d_cosim with Icarus, inside the `controller` subcircuit of `benches/controller.inc`. XSPICE instances are accepted inside a `.subckt`, and the bridge levels follow `{vdd}`, so the include works at every corner.

The input bridge has a single threshold on purpose. An `adc_bridge` with `in_low` below `in_high` hands Icarus an `x` while the clock crosses the band, and Verilog takes both 0 to `x` and `x` to 1 as rising edges, so every flop could clock twice. Set `in_low` and `in_high` both to `{vdd/2}` to avoid this.

Note that d_cosim maps the module's ports in declaration order, inputs first and then outputs, and that a vector enters with its most significant bit first. The count therefore leaves the instance as `c9_d` down to `c0_d`.

The bench costs 130 to 150 s of CPU per simulated millisecond at tt. The 1 ns clock edges force about 28 time points per clock period, and 88% of the time goes to the ten PSP transistors of the five output cells, which are evaluated at every one of those points. Without the cells, the same run takes 22 s per millisecond.
