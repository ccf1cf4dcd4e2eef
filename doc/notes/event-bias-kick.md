# Bias kicks from the monostable

With an eight-unit detector (w=8u l=2u) on VBP and the ramp source switched at its source, every dump moved VBP by up to 15 mV on the bench's 25 nA diode. VBP then took about a microsecond to recover, and the next pulse stretched from 520 to 850 ns.

The detector is now w=1u l=0.5u, since its trip point only needs to lie near VDD. The ramp source keeps its source on VDD and is switched at its drain, and the comparator's starved inverter limits only its pull-down, so no large VBP gate sees a swinging source. The bench loads VBN and VBP with 200 fF to stand in for the gates that share these lines in the channel. A few millivolts of kick remain at each dump, and the CTIA shares these lines.

That monostable has since been replaced (see event-monostable.md). Its timers switch no unit at all, and the event_path bench now runs the real bias block and CTIA instead of the 200 fF stand-ins.
