# Drain via of a narrow flipped device

The first build of the bias failed M1.d once and M1.b twice at MP2, the 0.15 um wide, 10 um long PMOS diode of VBPC in the flipped PMOS row. Its drain was taken down to channel 3 through a sideways Via1 placed on the drain contact. On a device this narrow the generator runs the gate's contact bar along the whole channel, just below the diffusion, from 0.24 um east of the drain contact. The via's Metal1 came within 0.15 um of the bar, corner to corner (0.18 um needed), and together with the contact it covered 0.063 um2 (0.09 um2 needed).

MP2's drain via is now moved 0.3 um west, off the device, and joined to the contact by a 0.16 um Metal1 bar. That bar keeps 0.18 um from the gate's bar and brings the Metal1 area to 0.108 um2.

The control inverters have the same geometry at every minimum device, so there the drain vias were placed below the NMOS and above the PMOS from the start, on the side away from the gate contacts.
