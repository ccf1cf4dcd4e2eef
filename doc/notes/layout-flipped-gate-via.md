# Metal1 area at flipped gates

The switch row is drawn flipped, with each gate contact below the channel and a Via1 placed straight on it. The first build failed M1.d at 17 minimum switches: the gate pad and the via's Metal1 together covered just under the 0.09 um2 that the rule asks for. The sideways via on SN2's drain contact failed the same rule.

Each flipped gate now gets a 0.26 um wide Metal1 patch from 0.3 um below the centre of the pad to its top. The sideways drain via is joined to its contact by a Metal1 bar, which gives the area without growing Metal1 towards N.
