# Noise frozen in the dark memory

The darknoise bench integrates, with .noise, the noise on G in the write and across C_AZ at each auto-zero, since each is frozen when its switch opens. At ss_cold and 4 nA it finds 240 uV on G and 99 and 115 uV on C_AZ, which is 31.7 pA at the gate and 22.5 pA at the source. Together that is 38.9 pA rms and 117 pA at 3 sigma, against the 18 pA that the deterministic 102 pA leaves of the 120 pA limit.

The estimate from kT/C of Chold (61 uV, 8.6 pA) misses most of it. The write switch puts only 16 uV on G, because OUT is a high-impedance node and the OTA carries most of Chold's kT/C. The largest single term is the copier's own channel noise, which the write loop follows up to about gm/Cint and then freezes. Referred to the gate it is about sqrt(q n UT / 2 Cint), 155 uV with the 30.3 mV of n UT found at ss_cold, and the bench finds 130 uV from the copier alone. The OTA (input pair, fold sinks, mirror) adds about 190 uV on G and sets the C_AZ samples at 1.7 to 2 times kT/C of 1 pF.

No block is changed yet. The gate term goes as sqrt(I gm / Cint), so less write-loop bandwidth when SAMPLE falls or a copier at a lower gm/I reduces it. The source term needs a quieter OTA or more capacitance on OUT during auto-zero.
