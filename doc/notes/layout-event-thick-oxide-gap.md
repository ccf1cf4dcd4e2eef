# Thick-oxide devices beside thin ones in a row

The first comparator layout failed TGO.b twice, at (5.76, 4.63) and (9.44, 4.63). The detector's thick-oxide NMOS sat 0.3 um from the thin-oxide devices beside them in the same row, and the ThickGateOx marker that Magic writes around a thick-oxide device reached to within 0.27 um of the neighbours' active area.

Every row now leaves 0.4 um more between a thick-oxide device and a thin-oxide one, and the thick-oxide devices of a row sit next to each other under one marker. The comparator and the monostable pass DRC with that spacing.
