# Controller co-simulation in ngspice

The frame controller runs in ngspice through d_cosim with Icarus, inside the `controller` subcircuit of `benches/controller.inc`. XSPICE instances are accepted inside a `.subckt`, and the bridge levels follow `{vdd}`, so the include works at every corner.

The input bridge has a single threshold on purpose. An `adc_bridge` with `in_low` below `in_high` hands Icarus an `x` while the clock crosses the band, and Verilog takes both 0 to `x` and `x` to 1 as rising edges, so every flop could clock twice. Set `in_low` and `in_high` both to `{vdd/2}` to avoid this.

Note that d_cosim maps the module's ports in declaration order, inputs first and then outputs, and that a vector enters with its most significant bit first. The count therefore leaves the instance as `c9_d` down to `c0_d`.

The bench costs 130 to 150 s of CPU per simulated millisecond at tt. The 1 ns clock edges force about 28 time points per clock period, and 88% of the time goes to the ten PSP transistors of the five output cells, which are evaluated at every one of those points. Without the cells, the same run takes 22 s per millisecond.

## Output delay

With second-order gear the startup bench printed "Error: time reversal in Icarus Shim VPI" four times at 17.1 us, where SAMPLE rises. d_cosim runs the RTL once ngspice has accepted a step. When the RTL changes an output inside that step, d_cosim cuts the step back to the output's time, and ngspice takes several shorter steps to get there again. The RTL cannot go back in time, so its shim complains at each of them. The run itself was sound (READY at 167.1 us, 15.4 pA of net current), but any such line voids a run.

The d_cosim delay is now 150 ns, longer than the 100 ns largest step of every deck that runs the controller. An output made inside a step then still lies in the future when ngspice sees it, and no step is cut. Every output of the logic reaches the analog side 150 ns after its clock edge, so READY rises at 167.25 us instead of 167.1 us, and the counts are read after that delay.
