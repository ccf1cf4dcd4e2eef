# Model packet from the drawn core

The first model bench took the packet, its growth with current and the CTIA's settling from the event_path bench, which runs the CTIA and reset network as schematics. At tt the model's period at 2 nA came out at 7.569 us against the transistor record's 8.016 us, 5.6% apart, against the 2% row. The record runs the drawn core from its extraction, and there the cap_cmim units come out about 5% larger than the schematic's model gives them: the core_write bench reads Cint as 106 fF, and the channel's charge per event is 16.0 fC at tt in the lossless bench against 15.2 fC in event_path.

The packet now comes from its own block bench of the drawn core (model_packet). The core dumps at 0.5, 2 and 5 nA with 375 ns phases from the bench, and each packet is Cint times the step between lines fitted to OUT on either side of the dump, with Cint from the ramps at two currents. It costs 32 s of CPU at tt. The comparator's and monostable's timing still comes from event_path. With the packet from the drawn core the model read 7.947 us at tt, 0.86% from the record. Most of the rest was the copier's answer to IN's sag while the CTIA integrates (finding M2 of the design review). With that in, run C reads 8.0019 us against 8.0158 us at tt, 0.17%, and 0.15 and 0.19% at ss_cold and ff_hot.
