# Icarus testbench limits

Icarus 13 misread a few SystemVerilog constructs in the controller testbench, so you should avoid them in new tests.

| Construct | What Icarus did | Used instead |
|---|---|---|
| `$isunknown` of a concatenation | returned 1 for defined values | XOR reduction compared with `1'bx` |
| `ref` task argument | refused to compile | a function that reads the global queues |
| queue as an `input` argument | compiled, then warned at run time and passed nothing | the same |
| `case` on a `string` | width mismatch errors at run time | an `if` chain with `==` |

The boundary tests also check their own stimulus. Each records the cycles of the synchronised event edge and frame edge inside the design, so a case that drifts to the wrong cycle fails instead of passing silently.
