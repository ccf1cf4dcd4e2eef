# Small MIM capacitors

The monostable's recovery ramp has a 1.2 um cap_cmim. Drawn like the core's capacitors, with the contact region 0.2 um inside the MIM, it failed MIM.h (a MIM without a TopVia1) and TM1.a (TopMetal1 under 1.64 um wide) three times at (10.2, 11.9). Magic fills the contact region with 0.42 um cuts 0.36 um from its edge, so a region 0.8 um wide gets no cut at all and nothing warns. The extracted capacitor's top plate was then left floating (`c1_1920_2264#`), while LVS still matched because the plate is a device terminal only.

`cells::mim` now keeps the contact region at least 1.14 um wide (0.03 um inside a 1.2 um MIM) and draws the top plate's TopMetal1 at least 1.64 um wide, centred on the MIM. Both ramp capacitors pass DRC and the extracted netlist has them on PULSE_RAMP and the recovery ramp.
