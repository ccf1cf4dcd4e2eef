# Well of the comparator's input pair

The input pair M1 and M2 has its bulk on TAIL, so it sits in a well of its own with an n-tap on TAIL, apart from the well on VDD. In the first two-band layout the pair's well ended 0.59 um from the generated well of the tail MT, and DRC reported NW.b (0.62 um) at (4.81, 15.67).

MT now starts 1.3 um east of the pair's tap, which leaves 0.62 um between the two wells. The VDD well is drawn around the pair's well at the same distance, so the tap strip of the timers' wells stays on VDD.
