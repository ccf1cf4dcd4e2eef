# Event path: comparator output and monostable

The monostable times every interval with a ramp. A chain of PMOS units in series charges the ramp node, whose capacitance is mostly the gate of the first of three thick-oxide inverters, and the three inverters turn the slow ramp into an edge of about a nanosecond. At 1.2 V the thick-oxide devices meet in weak inversion, so at most 50 nA flows through an inverter at tt while its input crosses (0.66 uA at ff_hot), and its threshold stays near VDD/2 at every corner. The comparator's output stage is the same chain, driven by its second stage.

The block holds no latch. Its state is the level of three ramps, and the gates between them are combinational, so every feedback loop runs through a ramp that a bias unit charges or discharges. Why this matters for the simulator is described in event-latch-flip.md.

## Timers

| Timer | Charge | Reset | Held in reset | Interval at tt |
|---|---|---|---|---|
| Pulse | 8 PMOS units in series, 3.1 nA | minimum NMOS, while the trigger lasts | about 10 ns per event | about 400 ns |
| Recovery | 8 PMOS units in series, 3.1 nA | 2 NMOS units, 200 nA | during the dump | about 420 ns |
| Phase | 4 PMOS units in series, 6.25 nA | 1 NMOS unit, 100 nA | during the dump | about 180 ns |

Each ramp is wired straight to its units, with no switch, and rests timed out at VDD, where the units carry no current. While a timer is held in reset its units feed the reset device for the length of the dump. The first detector's gate is most of each ramp's capacitance, so no cmim is needed.

## Sequence

1. COMP rises while DUMP_EN is high and the recovery ramp is above its threshold. The trigger FIRE empties the pulse ramp and starts pulling the recovery and phase ramps down. PHI_A falls at once.
2. When the recovery ramp has dropped below its threshold (about 8 ns), the pulse is ACTIVE. When the phase ramp has too (about 10 ns), PHI_D and EVENT rise.
3. The pulse ramp reaches its threshold 400 ns after the trigger. PHI_D and EVENT fall, and the recovery and phase ramps start to climb.
4. The phase ramp brings PHI_A back about 180 ns later, and the recovery ramp allows the next trigger about 420 ns after PHI_D fell.

If COMP is still high then, the next dump starts at once, so an overload keeps dumping at about 0.9 MHz. DUMP_EN low blocks the trigger and holds PHI_D low, and PHI_A returns with the phase timer.

## Figures

The event_path bench runs the real bias block, CTIA and reset network with the comparator and the monostable each on their own supply. The table gives its figures from the schematic (signoff sim, the configuration's method=gear reltol=1e-4 and the bench's own options).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Dump pulse, shortest and longest (ns) | 394, 649 | 443, 642 | 421, 616 |
| EVENT, shortest (ns) | 394 | 443 | 421 |
| Non-overlap at 0.3 V (ns) | 8.4 | 14.6 | 6.3 |
| Comparator fall delay (ns) | 153 | 164 | 157 |
| Recovery (ns) | 411 | 484 | 385 |
| Charge per event at 0.5, 2, 5 nA (fC) | 15.24, 15.26, 15.30 | 16.78, 16.81, 16.86 | 13.62, 13.67, 13.71 |
| Slope error (%) | 0.39 | 0.47 | 0.29 |
| Overload rate at 50 nA (kHz) | 924 | 866 | 975 |
| Idle current of the event path (nA) | 50.4 | 45.7 | 71.3 |
| Supply charge per event at 5 nA (pC) | 0.072 | 0.056 | 0.247 |
| Monostable mean current at 5 nA (nA) | 19.3 | 13.0 | 89.4 |
| CPU (s) | 89 | 82 | 119 |

At ff_hot the thick-oxide inverters conduct far more while their inputs cross, and each timer takes 50 to 65 fC a cycle (10 fC at tt, measured on the timers alone), which still keeps every crossing under 0.1 pC.

The longest pulses come in overload. The next dump then starts before the pulse ramp's unit chain has reached VDD, so the chain's inner nodes no longer add their charge to the ramp at the start, and the ramp climbs about a third more slowly.

Each dump pulls VBP down by about 7 mV and VBN up by about 3 mV at tt, for the length of the dump. When the ramps are reset, the lowest units of each chain move their source and drain, and their gate capacitance takes charge from the line. The CTIA's tail shares VBP.
