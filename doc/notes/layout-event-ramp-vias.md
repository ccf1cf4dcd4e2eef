# Vias and facing stubs on the event cells' trunks

Two Metal2 errors came from stubs meeting on a trunk.

On the pulse ramp's trunk the reset device's drain and the detector's PMOS gate landed 0.25 um apart, both on the ramp, and DRC reported M2.b and V2.b at (17.2, 4.25) as a notch of one net. The reset device's drain now joins the end of string C on a Metal1 jumper, and the PMOS gate's via is moved by its gshift onto the string's own via. After the PMOS-led pulse detector came in, its new gate landed 0.29 um from the string's via and failed the same way, and the gshift is now computed from the two positions.

In channel 3 the recovery detector's drain (RECOVER_DONE_B, from row 4) and the first finger's gate of the detectors' PMOS (the recovery ramp, from row 3) came down at x 7.42 and 7.62 um. The stub from above ran to track 0 and the one from below to track 2, so their Metal2 overlapped over two tracks, and draw::claim and DRC both reported it. Moving the ramp up was ruled out, because another pair 0.08 um apart needs RECOVER_DONE_B below the ramp. The two PMOS gates are now joined on Metal1 and reach the ramp from the second finger, 2.4 um away.

When two stubs of different nets come to one channel from opposite rows within 0.41 um of each other, the net whose stub comes from below must have the lower track. Align a row's devices by their gates (cells::align) and check the remaining pairs before choosing tracks.
