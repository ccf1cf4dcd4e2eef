# Loop capacitor switch at hold

The loop capacitor's top plate first reached OUT through a thick-oxide switch on SW, the write switch's own gate. At hold both switches opened on the same edge. The top-plate switch dumped its channel charge onto OUT while the write switch was still partly on, so G stepped by -0.255 mV and OUT by +7.8 mV. The core_write bench (schematic, tt, 4 nA) read 35.0 pA of residual.

The top plate now reaches OUT through two minimum transmission gates in parallel, one on SAMPLE and one on SLOW. The one that opens at hold carries opposite NMOS and PMOS charge, and the other one keeps the plate on OUT until SLOW falls 1 us later, when G is already frozen. G now steps by -95 uV at hold, from the write switch and its half-size dummy alone, and the same bench reads 15.9 pA.
