# Via without a cut

The control inverters passed DRC and LVS, but their extracted netlist held two floating Metal2 nets (net_4_035_0_m2 and net_4_035_4_3_m2, each tied to ground through Rfloat). Both were the Metal2 pads of the rails' via stacks at x = 4.335 um, and the GDS had no Via1 or Via2 cut there.

The stacks were spaced evenly along the rail, and this one's centre fell at 4.3375 um, half a grid step. draw::rect snaps each edge on its own, so the two edges of the 0.2 um via rounded apart, to 4.240 and 4.435 um. Magic fills a via with 0.19 um cuts and a 5 nm border on its own grid, so a via 0.195 um wide gets no cut at all, and nothing warns. LVS did not notice because the rails are joined by the other stacks.

cells::rail now snaps each stack's centre before drawing it, and no extracted cell has an Rfloat. When you compute a via's position by division, snap it first, and read the extracted netlist for Rfloat after a build.
