# igu-chargecount datasheet

igu-chargecount is one readout channel for a direct-conversion CdTe pixel, for photon-integrating mammography at 15 to 37 keV. The detector's current is integrated on Cint by a CTIA. Each time the CTIA's output reaches VTH, a switched-capacitor reset moves one fixed packet of charge into the virtual ground while integration goes on, and a counter counts the packets of each frame. You read the frame's charge as COUNT times the packet, about 16 fC at typical. A dynamic current copier, written at each calibration, cancels the detector's dark current, and the CTIA's offset is sampled once per calibration.

The channel is transistor-level IP on IHP SG13G2. The whole analog channel is drawn as one cell, and the frame controller is synthesisable SystemVerilog. A real-number SystemVerilog model of the whole channel comes with it.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V | core rail, sg13_lv devices; VSS also taps the substrate |
| VDDE, VSSE | supply | VDD, VSS | rails of the comparator and the monostable, joined to VDD and VSS outside the channel, so that each dump's supply current stays off the analog rail |
| VSW | supply | 2.5 V | gate rail of the dark memory's thick-oxide write switch |
| IN | analog | held at VREF | detector node; the detector's current flows out of it |
| VREF | analog in | 0.35 V | virtual-ground level |
| VTH | analog in | 0.50 V | comparator threshold; VTH - VREF sets the packet |
| IBIAS | analog in | 100 nA into the pin from VDD, settled before RST_N is released | bias reference |
| CLK | logic in | 10 MHz | controller clock |
| RST_N | logic in | | low starts a calibration; release it at least 2 us after the supplies are up and IBIAS has settled (Calibration and frames) |
| SYNC | logic in | | a rising edge ends one frame and starts the next; high and low for at least 200 ns each |
| READY | logic out | | high from the end of the calibration; frames count while it is high |
| COUNT[9:0] | logic out | | count of the last whole frame, saturating at 1023 |

AZ, SAMPLE, SLOW, CLR, DUMP_EN and EVENT run between the controller and the analog channel inside the IP. EVENT pulses are at least 250 ns long, because the controller synchronises them with two flip-flops at 10 MHz.

## Operating conditions

| Quantity | Range |
|---|---|
| VDD | 1.08 to 1.32 V |
| VSW | 2.25 to 2.75 V |
| Temperature | 0 to 70 C |
| Input current | 0 to 5 nA (333 kHz of packets) |
| Dark current | 0.5 to 4 nA |
| Detector capacitance | 200 fF |
| VREF, VTH source impedance | 1 kOhm |

## Calibration and frames

A calibration runs after RST_N is released, on the controller's clock. It must start each exposure, because the held dark current and the stored offset droop. The calibration's timers start at the release: SAMPLE joins Chold to OUT 5 us later, and the CTIA must have recovered from that charge before AZ opens 5 us after that. A calibration that starts while IBIAS is still charging the capacitance on its pin fails at ss_cold, because the CTIA's bias lags and C_AZ stores a wrong offset (design review, finding W5).

| Step | From | To | What happens |
|---|---|---|---|
| Auto-zero | 0 | 10 us | Cint is shorted and C_AZ samples the CTIA's offset (AZ) |
| Write switch closed | 5 us | | G is set to VREF with the copier off (SAMPLE) |
| Dark write | 10 us | 140 us | the CTIA writes the dark current into the copier |
| Loop capacitor | 120 us | 141 us | a 500 fF capacitor joins the write loop, which narrows the band of noise that G freezes (SLOW) |
| Hold | 140 us | | the write switch opens |
| Clear | 145 us | 155 us | Cint is emptied while C_AZ keeps its charge (CLR) |
| Acquire | 155 us | | dumps are enabled and READY rises |

Times count from the first clock edge that sees RST_N high behind the reset synchroniser. With RST_N released 2 us after a 10 us supply ramp, READY rises at 167.25 us at every corner (startup bench, run J, with IBIAS from an ideal source ramped with the supplies and no capacitance on its pin). A later release, which lets IBIAS settle on the capacitance of its pad, delays READY by as much, against the start-up row's 200 us. The dark current must flow during the whole calibration, since the copier stores what it sees.

Frames follow each other without a gap. On each SYNC edge the ending frame's count moves to COUNT and the counter restarts. An EVENT edge that falls in the SYNC cycle is counted in the new frame, and the charge left on Cint at the edge is counted in the next frame, so no charge is lost at a boundary. The counter stops at 1023 and stays there until the frame ends.

## Electrical characteristics

Every figure below is from run J, the CI run `bash .ci/run` in a fresh clone of commit fb5ede6 on 2026-12-22 from 01:00 UTC, with `signoff run` of the channel's benches, the core and the channel inside it. The netlist column says what was simulated. "Extracted core" means the core from its capacitance-only extraction with the bias, control inverters, comparator and monostable as schematics. "Schematic, wire loads" means the CTIA and reset network as schematics with wire loads read from the drawn channel's extraction, and for the event path also estimated wire on every inner net of the comparator and monostable. "Extracted channel" means the whole channel from its extraction. ss_cold is ss at 1.08 V and 0 C with worst-case passives, and ff_hot is ff at 1.32 V and 70 C with best-case passives.

| Figure | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| Charge per event at 2 nA (2 nA dark) | | 16.13 fC | 17.65 fC | 14.59 fC | extracted core |
| Slope error of the charge per event, 0.5 to 5 nA | at most 1% | 0.518% | 0.523% | 0.558% | extracted core |
| Frame count at 2 nA against its events' charge | at most 1 count | 0.195 | 0.667 | 0.420 | extracted core |
| Frame counts at 0.5, 2 and 5 nA, 200 us frames, packets of 8.4 ke- | at most 1 count | 0.458 | | | extracted core |
| Power over a 5 nA frame, both rails, logic apart | at most 1.5 uW | 1.373 uW | | | extracted core |
| Dark residual 1 ms after hold, at 0.5 / 4 nA | at most 120 pA | 1.03 / 8.71 pA | 0.09 / 8.10 pA | 1.39 / 11.99 pA | extracted core |
| Dark residual plus 3 sigma of frozen noise, at 0.5 / 4 nA | at most 120 pA | 9.80 / 72.90 pA | 9.28 / 72.45 pA | 10.09 / 75.90 pA | extracted core |
| Start-up, 10 us supply ramp to READY | at most 200 us | 167.25 us | 167.25 us | 167.25 us | extracted core |
| CTIA phase margin | at least 55 deg | 69.5 deg | 68.7 deg | 71.1 deg | schematic, wire loads |
| Dark-write loop phase margin at 0.5 / 4 nA | at least 45 deg | 79.3 / 58.2 deg | 79.3 / 59.2 deg | 79.2 / 57.3 deg | schematic, wire loads |
| Dump pulse, shortest / in overload | 250 to 800 ns | 444 / 471 ns | 554 / 585 ns | 423 / 448 ns | schematic, wire loads |
| Gap between PHI_D and PHI_A | at least 2 ns | 15.08 ns | 26.73 ns | 9.29 ns | schematic, wire loads |
| Supply charge of comparator and monostable per event | at most 0.15 pC at tt | 0.134 pC | 0.108 pC | 0.290 pC | schematic, wire loads |
| Core's residual alone at 0.5 / 4 nA | at most 120 pA | 0.75 / 5.62 pA | 0.41 / 9.81 pA | 0.47 / 5.25 pA | extracted core |
| Channel's residual alone at 0.5 / 4 nA, dumps off | at most 120 pA | 1.30 / 9.64 pA | 0.48 / 8.25 pA | 1.61 / 11.82 pA | extracted channel |
| Mean event period at 2 nA (1 nA dark), transistors | | 8.0579 us | 8.8157 us | 7.2937 us | extracted core |
| Mean event period at 2 nA, model | within 2% of the transistors | 8.0374 us (0.255%) | 8.8029 us (0.146%) | 7.2945 us (0.012%) | model |
| Integral nonlinearity, 3 ms frames, Poisson packets | at most 1 count (stretch) | 1.144 | 1.055 | 0.788 | model |

Over 20 fixed-seed mismatch samples at tt the dump pulse spreads 7.2% rms. 4.5 sigma of that spread below the shortest pulse over the crossings of the ranges (379 ns at fs, 1.08 V, 70 C) is 256 ns, and above the longest overload pulse (585 ns at ss_cold) 769 ns (doc/mismatch.md).

The packet is the channel's own, about 14.6 to 17.7 fC by corner. It is set by Creset, VTH - VREF and the switches' injection, and its error against 15 fC is left to trim. What the rows hold is its constancy with input current and the counts against it. It grows by about 0.1% per nA of input current, because IN sags by about 142 uV per nA below its auto-zeroed level while the CTIA's output ramps.

## Curves

![Counts per 3 ms frame against input current](datasheet/counts.png)

The model's curve runs from 10 pA to 5 nA in 30 logarithmic steps, one 3 ms frame each, with Poisson packets of 3.4 to 8.4 ke- (15 to 37 keV) after a calibration at 1 nA of dark current. It comes from run J's model bench at tt on 2026-12-22 at 01:16 UTC, the bench that `make curve` runs (doc/curve.csv, with the parameters in doc/model_params_tt.txt), and its random terms are on. The open circles are the transistors' event rates at DC in the lossless bench at three corners, scaled to a 3 ms frame. Below about 50 pA the frozen noise of the dark memory (5.8 pA rms at 1 nA dark) is a visible share of the signal, and a calibration that leaves a negative net current stops the channel from counting until the signal outweighs it.

![Charge per event against input current](datasheet/charge.png)

The points are the transistors' charge per event at 0.5, 2 and 5 nA with 2 nA of dark current (lossless bench, run J). The lines are the model's packet and its growth with input current at each corner, as the model bench finds them from the drawn core dumped by the bench (run J).

![Dark residual at each corner](datasheet/residual.png)

The bars give the net input current 1 ms after hold at each corner and dark current, alone and with 3 sigma of the noise that a calibration freezes (darkres bench, run J).

## Charge arriving during a dump

The packet is taken when the bottom plate of Creset leaves IN at the end of PHI_D. A charge that reaches IN shortly before then has not settled, so it changes that dump's packet. The event_arrival bench drops single charges, each delivered in 35 ns, into single dumps at 2 nA, and reads each dump's packet from the charge balance between the crossings around it. 1.35 fC is one 37 keV photon (8.4 ke-), and 15 fC is about one packet.

| Charge, corner | Arrival, ns before the plate leaves, and change of the packet |
|---|---|
| 1.35 fC, tt | 339 ns: -0.003 fC; 139 ns: +0.002 fC; 39 ns: +0.120 fC; 0 ns: +0.315 fC |
| 15 fC, tt | 340 ns: +0.003 fC; 140 ns: +0.028 fC; 39 ns: +1.383 fC; 0 ns: +3.500 fC |
| 1.35 fC, ss_cold | 388 ns: -0.003 fC; 188 ns: 0.000 fC; 88 ns: +0.029 fC; 48 ns: +0.107 fC |
| 15 fC, ss_cold | 389 ns: +0.002 fC; 188 ns: +0.008 fC; 88 ns: +0.336 fC; 48 ns: +1.256 fC |
| 1.35 fC, ff_hot | 364 ns: -0.006 fC; 165 ns: 0.000 fC; 65 ns: +0.051 fC; 25 ns: +0.179 fC |
| 15 fC, ff_hot | 362 ns: +0.008 fC; 165 ns: +0.021 fC; 65 ns: +0.610 fC; 25 ns: +2.019 fC |

A charge that lands 140 ns or more before the plate leaves moves the packet by less than 0.03 fC, 0.2% of the charge. In the last 40 ns the packet takes up to a quarter of the arriving charge, which is then missing from the frame's count. At 5 nA the dumps follow each other every 3 us, so about 1.3% of the photons land in that window.

The table is from `make arrival` on commit ac514fc on 2026-12-21 (event_arrival bench, the CTIA and reset network as schematics with the first core's extracted wire loads), with the event path before its revision and the first core; it was not rerun on the revised event path and the compact core.

## Noise

ngspice's devices make no noise in a transient, so every noise figure here is an estimate from .noise analyses (the model and darkres benches of run J) and is not a simulated noise record. Three terms are estimated, and the model draws each from a seeded random generator.

| Term | tt | ss_cold | ff_hot | How it is estimated |
|---|---|---|---|---|
| Frozen dark-memory noise at 1 nA dark | 5.77 pA rms | 5.94 pA rms | 5.73 pA rms | noise on G at the end of the write, with the detector's shot noise, times the copier's gm (darkres_noise bench) |
| Frozen dark-memory noise at 4 nA dark | 21.4 pA rms | 21.5 pA rms | 21.3 pA rms | the same, darkres bench |
| Charge noise of one packet | 33.9 aC rms | 35.4 aC rms | 33.2 aC rms | IN's noise from 1 kHz to 1 GHz on Creset, with Creset's kT/C |
| Comparator threshold noise | 262 uV rms | 232 uV rms | 352 uV rms | first stage referred to its input, up to 1/(2 pi) of the rise delay's inverse |

Noise below 1 kHz is left out of the packet's estimate. It drifts slowly and is common to the packets of a frame, so it acts as a small gain error of the frame rather than as an error of each packet, and the model does not represent it.

The frozen noise is a fixed offset for one calibration and changes from one calibration to the next. The packet noise, about 0.2% of a packet, adds to each count as an independent error. The threshold noise moves when a packet is taken, not its size.

## Unmet limits

| Row | Limit | Best figure | Reason |
|---|---|---|---|
| dark_calibration_stretch | at most 40 pA | 72.45 pA at 4 nA, ss_cold (72.90 at tt, 75.90 at ff_hot) | 3 sigma of the frozen noise alone is about 64 pA at 4 nA |
| inl (stretch) | at most 1 count | 1.144 counts at tt (1.055 at ss_cold; met at ff_hot with 0.788) | one frame's count moves by up to one count with the charge left on Cint at its two edges, and the packet's growth with current bows the curve |
| lossless_stretch (target) | at most 0.45% | 0.518% at tt (0.523% at ss_cold, 0.558% at ff_hot) | the same growth of the packet with input current |

The figures are run J's, as in the electrical table. All three are stretch rows or targets, which gate nothing. signoff/pending lists them with the project's other open items.

## Layout

![Channel layout](channel_layout.png)

The whole analog channel is one Magic cell of 100.00 x 96.97 um (9697 um2), within the 100 um top of the 50 to 100 um pitch that "A 70 um x 70 um CMOS Digital Active Pixel Sensor for Digital Mammography and X-ray Imaging" calls practical (section 1), and about twice the area of that paper's 70 x 70 um pixel (section 3). The core (100.00 x 71.71 um) takes the top, with IN at its west edge and its MIM capacitors over its transistors: Cint and Creset in one common-centroid array of four 50 fF units with dummies, over the OTA with C_AZ, and the 3 pF Chold over the dark memory. The bias, the control inverters, the comparator and the monostable line the foot, with EVENT at the east edge. The comparator and the monostable are fed from VDDE and VSSE, which must be joined to VDD and VSS outside the channel.

The extraction's coupling of the switching lines to IN, OUT, N and G is in doc/coupling.md. The channel's own benches do not simulate this extraction yet; the figures above come from the core's extraction with the other blocks as schematics.

## Model

model/chargecount_model.sv is a real-number model of the analog channel for Icarus Verilog (iverilog -g2012). model/chargecount_channel.sv puts the unchanged controller rtl/chargecount_ctrl.sv around it and has the IP's logic pins, so a testbench instantiates that module and reaches the model's tasks below through its instance model. It reads its parameters from a file named by +params=FILE, which the model bench writes at each corner (doc/model_params_tt.txt is the one of `make curve`). +seed=N seeds its random terms and +noise=0 turns them off.

| Task or function | Use |
|---|---|
| set_currents(signal, dark) | DC signal and dark current out of IN, in amperes |
| deposit(charge) | a detector charge packet in coulombs, now |
| out_voltage() | OUT in volts |
| dump_count(), dumped_charge() | dumps and their total charge since time 0 |

OUT follows (I_signal + I_dark - I_copy)/Cint. A crossing of VTH fires a dump after the comparator's delay, the packet settles on OUT with the CTIA's time constant, and the monostable fires again after its recovery while OUT stays above VTH. The packet grows with the mean input current and shrinks with the dark current, because each dump lifts IN, where the copier's source sits. OUT is clamped at 0.2 V and 0.2 V below VDD, and charge beyond the clamp is lost.
