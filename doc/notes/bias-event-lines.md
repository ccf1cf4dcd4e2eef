# Bias lines of the event path

The first channel runs with the new monostable shared VBP and VBN between the CTIA and the event path. 200 fF on VBP, VBPC, VBNC, VBN and IBIAS held the dumps' kicks down, but at ss_cold the CTIA's bias then settled only about 25 us into the run (VBNC reached its level at 25 us, fed by 12.5 nA), after the reset auto-zero had ended at 22 us. The OTA had not recovered from the charge that Chold and the loop capacitor took from OUT when SAMPLE rose, so C_AZ stored a wrong offset and IN sat 54 mV above VREF through the write. The startup bench (schematic blocks, extracted core) read -199 pA of net current at ss_cold and 0.5 nA. Without the capacitors the event path's kicks reached the CTIA's tail through VBP, and the event_path bench's slope error rose to 1.25% at tt and 2.33% at ff_hot.

The comparator and the monostable now have lines of their own, VBPE and VBNE, each 25 nA and decoupled by 200 fF, and the CTIA's lines carry no capacitor. The startup bench reads 2.8 pA at ss_cold and 0.5 nA, and the event_path bench 0.52, 0.51 and 0.56% at tt, ss_cold and ff_hot. The two lines cost 50 nA.

## Matching and decoupling of VBPE

Every timer of the monostable takes its current from VBPE, so the line's own diode and its sink at VBN are now arrays of 16 unit devices each (four strings of four PMOS units, two strings of eight NMOS units), with the same W/L as the single units they replace. They leave VBPE within 2 mV of its level before. The gates of the timers' units kick VBPE at every dump, and a train of dumps in overload left it 5 mV high with 200 fF, so the overload pulse was 8 to 10% longer than a single one. VBPE now takes 400 fF (16.3 um square) and the overload pulse is 5 to 6% longer. VBNE keeps its 200 fF.
