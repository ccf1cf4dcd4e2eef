# Well tap on a drain stub

LVS found TOPL joined to VDD while DRC was clean. The via from the n-tap strip of the transmission-gate PMOS well to its Metal2 stub sat at x = 110.0, 0.28 um from the right-hand contact of MTP2, whose Metal2 stub (TOPL) runs down across the strip. The two Metal2 shapes overlapped, so the deck saw one shape and no spacing error.

The strip now runs 1 um past MTP2 and its via sits at its east end. Tap vias are placed in gaps between devices, never under a row's source and drain stubs.

The same overlap struck twice in the revision that placed flipped devices under the top row. A tap access stub under the transmission-gate PMOS shorted SWB to VDD, because it ran down through channel 1 where the gate stub of LP2, coming up from the sink row, crossed the same x. Later, the access via of the copier's p-tap landed on the VDD trunk in channel 2, and LVS reported VDD and VSS shorted. Before you place a tap access, check the stubs that enter the channel from the other side, and the trunks on the track that the tap drops to.

In the compact core the n-tap strips under the two halves of the tail had their via less than 0.2 um from the tail's first source stub, both on VDD. DRC reported M2.b and V2.b as a notch of one net. The lower strip's via is now at its east end, past the device, and the upper one's in the gap between the first two contacts.
