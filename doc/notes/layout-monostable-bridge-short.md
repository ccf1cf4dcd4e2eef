# BUSY shorted to the OAI's middle node

After the DRC fixes of the first hand-wired monostable, LVS found one net too few: BUSY and the OAI gate's NMOS middle node (xbusy/midn) were one net in the layout. The middle node's two contacts are joined by a Metal1 bridge over the outer side of the flipped row, because BUSY's contact lies between them. BUSY's drain had been given the new outer via (Ew), whose Metal1 rises 0.6 um on that same side and met the bridge. DRC was clean, since the two shapes merged.

BUSY's contact now takes its via on the contact (Cv), which keeps its Metal1 below the bridge. That device's fingers are 0.3 um wide, and its gate pads lie far enough from the via for M1.b. LVS matches.
