# Spacing at the event cells' rails

The first monostable build had three more kinds of spacing error, all where a row meets a rail.

| Rule | Count | Place | Cause |
|---|---|---|---|
| TGO.b | 8 | VDD tap strip | The ThickGateOx of the flipped thick-oxide PMOS in row 2 reached 0.2 um from the n-tap (0.27 um needed) |
| TGO.e | 1 | across the VDD rail | ThickGateOx of rows 2 and 3 only 0.7 um apart (0.86 um needed) |
| NW.d | 3 | reset device of the pulse ramp | String C's well leg 0.24 um from the reset NMOS, whose active is thin oxide (0.31 um needed) |
| M1.b | 5 | foot of row 1 | String C's contacts, 1 um wide, 0.12 um from the VSS rail's Metal1 |
| M2.b | 1 | foot of row 1 | The outer Via1 of the pulse detector's second PMOS 0.2 um from a via stack of the VSS rail |

The VDD rail now sits 1.2 um from the contact lines of rows 2 and 3 instead of 1.1 um, which leaves 0.3 um from each marker to the tap and 0.9 um between the markers. The reset device stands 0.31 um from the well leg. Row 1's contact line moved from 1.45 to 1.75 um. The comparator uses the same heights.
