# Comparator noise referred to its input

The first threshold-noise estimate took ngspice's inoise_total of the comparator's first stage over 1 kHz to 1 GHz and read 21.5 mV rms. inoise divides the output noise by the gain at each frequency. Above the first stage's pole, about 1 kHz with a gain of 10^4, the gain falls and the referred density rises without bound, so the integral is set by the top of the band and not by the circuit.

The bench now writes the input-referred density and the model bench integrates it only up to 1/(2 pi t_comp_rise), the band in which the comparator can answer a crossing. With the 218 ns rise delay at tt that is 0.73 MHz, and the estimate reads 276 uV rms. A plain output-noise integral over the gain at 1 kHz read 0.78 uV, which leaves out the noise that passes in the comparator's own response time, so it was not taken either.
