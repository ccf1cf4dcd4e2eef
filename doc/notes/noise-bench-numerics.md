# Noise bench numerics

With the kit's PSP models ngspice 45 prints per-device integrated noise (onoise_total_DEVICE) that is not the sum of that device's own sources. The write switch read 57 mV on G, while its sources add up to 18 uV and the whole node to 263 uV. The per-source spectra of the noise1 plot are sound: their powers add up to onoise_total. To rank contributors, run noise with a points-per-summary argument and integrate those spectra yourself.

The integ function takes the scale of the current plot. Run from the integrated-noise plot it returned a negative power, so the bench calls setplot noise1 before it integrates a spectrum.

In the second auto-zero SAMPLE is low and G has no DC path, so the operating point left it 80 mV below its written level. A noiseless 10 GOhm resistor to a source set to the written gate voltage now holds it within 1 mV.
