# igu-chargecount

igu-chargecount is one readout channel for a direct-conversion CdTe X-ray pixel in mammography, designed at transistor level on IHP SG13G2. A capacitive transimpedance amplifier (CTIA) integrates the detector current on Cint. Each time its output reaches VTH, a switched-capacitor reset dumps one fixed packet of about 15 fC into the virtual ground while integration goes on, so no charge is lost up to 5 nA. A counter counts the packets of each frame. At power-up a dynamic current copier stores the detector's dark current and cancels it, and the CTIA's offset is removed by one auto-zero sample per calibration.

## Block diagram

```
                      Cint 100 fF, CLR T switch across it
           +---------||----------+
           |   C_AZ 1 pF         |
  IN --+---+---||---N--[-\       |
       |                |  >-----+---- OUT ---[+ comparator -]--- VTH
       |     VREF ---[+/         |                  |
       |                         +--[HV switch]-- G +--[monostable]-- EVENT --> counter
       |                         +--[loop cap 500 fF, SLOW]           |  ^ DUMP_EN
       +--< copier (cascoded, gate G, Chold 3 pF) <--+                | PHI_D, PHI_A
       |                                                              v
       +--< Creset bottom plate during PHI_D -------------------[reset network]
```

| Block | Source | Contents |
|---|---|---|
| Bias | circuits/bias.spice | cascode mirror of the 100 nA IBIAS; separate 25 nA lines VBPE and VBNE, decoupled by 200 fF, for the comparator and the monostable |
| CTIA | circuits/ctia.spice | recycling folded-cascode OTA: a thick-oxide PMOS input pair split into halves, 1 to 2 thin-oxide mirrors that recycle one half of each side into the other side's fold node, NMOS and PMOS cascodes; Cint (two 50 fF units), C_AZ, the auto-zero T switch and the CLR T switch across Cint |
| Reset network | circuits/resetnet.spice | Creset (two 50 fF units, in one common-centroid array with Cint) and four NMOS switches |
| Dark memory | circuits/darkmem.spice | cascoded NMOS copier, thick-oxide write switch with half-size dummy, Chold 3 pF, level shifter to VSW, and the 500 fF loop capacitor that joins the write loop at its end |
| Comparator | circuits/comparator.spice | two stages, continuous time, output through a current-limited chain of thick-oxide inverters |
| Monostable | circuits/monostable.spice | three ramp timers (pulse, recovery, phase gap) into thick-oxide detector chains; no latch and no Schmitt trigger; non-overlapping PHI_D and PHI_A, EVENT |
| Core | circuits/core.spice, layout/core.tcl | CTIA, reset network and dark memory: the drawn and extracted cell |
| Channel | circuits/channel.spice | the analog top, with input inverters for the logic's controls |
| Frame controller | rtl/chargecount_ctrl.sv | calibration sequence, synchronisers and the saturating 10-bit counter |
| Model | model/chargecount_model.sv, model/chargecount_channel.sv | real-number model of the analog channel for Icarus, and the model with the controller around it, with its period and curve testbenches |
| Logic benches | benches/logic_tb.sv, benches/logic_reset_tb.sv | self-checking bench and reset test of the controller around the model |
| Logic flow | flow/, scripts/flow.tcl | the controller in the kit's stock OpenROAD flow |

The calibration runs on a 10 MHz clock after reset: auto-zero from the start (C_AZ is sampled once, here), the write switch closes at 5 us and the copier's write starts at 10 us, the loop capacitor joins at 120 us, hold at 140 us, the loop capacitor leaves at 141 us, CLR empties Cint from 145 to 155 us, and acquisition starts at 155 us. The design notes in doc/notes give the reason for each step and each failure met on the way, and doc/design_review.rst lists the review's findings with the run or test that covers each.

## Core layout

![core layout](doc/core_layout.png)

The core is one Magic cell of 142.10 x 102.32 um (14540 um2, the area that run E below reports), drawn by layout/core.tcl (`make layout` draws it and writes the picture above, `make core` also signs it off). Cint and Creset are one common-centroid array of four 50 fF units with dummies; C_AZ, Chold and the loop capacitor sit beside it. The four halves of the input pair are drawn in common centroid, and the recycling mirrors sit in one row under them. signoff/core.toml checks it: DRC clean, LVS matched against circuits/core.spice, and the core_residual row (net input current of the core alone 20 to 60 us after hold) at every corner on the capacitance-only extraction.

The extraction puts 0 fF between OUT and N and 0.031 fF between OUT and G (doc/notes/layout-hold-coupling.md). At hold OUT falls from its write level to VREF, 0.29 V at ss_cold and 4 nA in run E below, so the coupling moves G by 3.0 uV on the 3 pF Chold, which is 0.4 pA of copier current (4 nA x 3.0 uV / 30.4 mV of n·UT, from run E's darkres bench): about 5% of the 7.6 pA residual there. This is a hand estimate from the extracted capacitance and run E's figures; the residual itself is simulated with the extracted core.

## Results

The datasheet (doc/datasheet.md) gives the channel's pins, operating conditions, calibration sequence and electrical table as a user guide, with its curves and the noise estimate. The figures below and there come from these runs:

- Run E is the CI run, `bash .ci/run` in a fresh clone of commit efbec79 with an empty HOME, on 2026-12-21 from 18:06 to 18:38 UTC on 8 cores. Its 182 tcltest cases passed, `signoff run signoff/core.toml` ended in SIGNOFF PASS (DRC clean, LVS matched, core_residual at the three corners, and the planted Creset fault caught by LVS), and `signoff run signoff/chargecount.toml` ended in SIGNOFF PASS: all 24 specification items and the four planted faults passed, with the lock N/A because CI has no lock to compare with. The commits after efbec79 change the documents, the datasheet's plots, the crossings and mismatch records, the Makefile's `arrival` target, a comment in the CTIA and the event path's wire loads (run F).
- Run G is `bash .ci/run` in a fresh clone of commit f6d537d with an empty HOME, from 19:32 to 20:18 UTC, after runs E and F. It ended green, with the same verdicts as run E, and every figure in its values.csv equals run E's, or run F's for the event path and the model.
- Run H is `bash .ci/run` in a fresh clone of commit c2e315a with an empty HOME, from 20:26 to 21:02 UTC, after the command benches took one environment reader and one record reader and the event post-scripts one search helper. It ended green with the same verdicts, and its values.csv equals run G's. The commits after c2e315a change only the README and signoff/pending.
- Run F is `signoff sim` of the event_path and model benches at the three corners, and `make arrival`, on commit ac514fc from 18:40 to 18:53 UTC. Its only change from run E is that the event path's benches now load IN, OUT and N with the core's extracted wire, as the loop benches do; before, OUT carried 5 fF of estimate only. The event path's rows and the model's figures below are run F's. The single-charge figures come from its `make arrival`, because no row reads that bench and signoff run leaves it out.

Every bench that includes the core (frames, lossless, startup, darkres, the model's packet, core_write and record benches) simulates the core from its extracted layout inside the transistor channel; the other blocks are schematics, which is why signoff's own record marks these figures as schematic ones. The loop benches (ctia_loop, write_loop), event_path and the model's noise bench use the CTIA and reset network schematics with the wire loads read from the core's extraction, because their AC loop break sits on a node inside the core. ss_cold is ss, 1.08 V, 0 C with worst-case passives; ff_hot is ff, 1.32 V, 70 C with best-case passives. The mismatch column gives the range over the configuration's four fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch (tt) | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| lossless: charge per event over 2 to 5 nA against 0.5 to 2 nA | at most 1% (target 0.45%, stretch) | 0.459% | 0.473% | 0.503% | | extracted core | lossless |
| counting: frame count at 2 nA | at most 1 count | 0.067 | 0.228 | 0.578 | | extracted core | lossless |
| frame_counts: worst of the 0.5, 2 and 5 nA records, frames with packets | at most 1 count | 0.061 (6, 23 and 66 counts against 6.00, 22.94 and 66.06) | | | | extracted core | frames |
| power: both rails over the 5 nA frame | at most 1.5 uW (target 1.45) | 1.356 uW | | | | extracted core | frames |
| dark_residual, 1 ms after hold, at 0.5 / 4 nA | at most 120 pA (stretch 40) | 1.40 / 8.50 pA | 0.67 / 7.60 pA | 1.57 / 12.13 pA | 7.97 to 9.78 pA at 4 nA | extracted core | darkres |
| dark_calibration: residual plus 3 sigma of frozen noise, at 0.5 / 4 nA | at most 120 pA (target 85, stretch 40) | 10.15 / 72.59 pA | 9.84 / 71.87 pA | 10.25 / 75.92 pA | 71.76 to 79.15 pA at 4 nA | extracted core | darkres |
| frozen noise, rms, at 0.5 / 4 nA (.noise estimate) | | 2.92 / 21.36 pA | 3.06 / 21.42 pA | 2.89 / 21.26 pA | 21.26 to 23.12 pA | extracted core | darkres |
| startup at 0.5 / 4 nA | at most 200 us | 167.25 us | 167.25 us | 167.25 us | | extracted core | startup |
| net input current in acquisition at 0.5 / 4 nA | | 1.5 / 7.2 pA | 0.7 / 5.7 pA | 1.7 / 9.4 pA | | extracted core | startup |
| ctia_phase_margin, Creset off IN (on IN) | at least 55 deg | 65.7 (72.8) deg | 64.9 (74.4) deg | 67.4 (73.3) deg | | schematic, extracted wire loads | ctia_loop |
| write_loop_phase_margin at 0.5 / 4 nA | at least 45 deg | 79.6 / 58.8 deg | 79.6 / 59.8 deg | 79.5 / 57.9 deg | | schematic, extracted wire loads | write_loop |
| event_pulse, shortest / longest (overload) | 250 to 800 ns | 376 / 651 ns | 424 / 645 ns | 400 / 619 ns | 312 to 388 / 564 to 669 ns | schematic, extracted wire loads | event_path (run F) |
| event_recovery: recovery less the comparator's fall delay | at least 0 ns | 277 ns | 331 ns | 252 ns | 225 to 288 ns | schematic, extracted wire loads | event_path (run F) |
| event_nonoverlap: gap between PHI_D and PHI_A at 0.3 V | at least 2 ns | 7.49 ns | 13.28 ns | 5.14 ns | 7.63 to 8.39 ns | schematic, extracted wire loads | event_path (run F) |
| event_charge: supply charge of comparator and monostable per event at 5 nA | at most 0.15 pC (tt) | 0.072 pC | 0.055 pC | 0.242 pC | 0.071 to 0.074 pC | schematic, extracted wire loads | event_path (run F) |
| event_packet_mismatch: charge per event, slope 2 to 5 nA against 0.5 to 2 nA | at most 1% | 0.39% | 0.38% | 0.42% | 0.34 to 0.44% | schematic, extracted wire loads | event_path (run F) |
| core_residual, core alone, at 0.5 / 4 nA | at most 120 pA | 1.30 / 6.25 pA | 0.49 / 5.99 pA | 1.42 / 5.24 pA | | extracted core | core_write (signoff/core.toml) |

The charge per event is the channel's own, about 14.4 to 17.7 fC by corner (Creset, VTH - VREF and the switches' injection); its error against 15 fC does not bind before trim, and the rows judge its constancy and the counts against it. The frozen-noise figure is a .noise estimate at the end of the write (ngspice devices are silent in transient), with the detector's shot noise 2qI injected; it is not a simulated noise record. The stretch and target rows are printed and gate nothing. The dark calibration meets its 85 pA target at every corner and over mismatch, and misses the 40 pA stretch, which the noise sets. The lossless slope error misses its 0.45% target by 0.01 to 0.05%, and the model's integral nonlinearity misses 1 count at tt and ss_cold (Open items). In run E, before the event path's benches took the core's wire loads, the event rows read within 7 ns and 0.06% of run F's, and all passed.

Three changes of this revision set these figures. The dark memory's Chold grew from 1 to 3 pF and its loop capacitor from 250 to 500 fF, because the noise that hold freezes on G falls with capacitance and not with transconductance (design note "Frozen noise and the dark memory's capacitors"). The CTIA's input stage became a recycling folded cascode, which raises Gm 1.5 times for 180 nA and takes IN's sag from 190 to 135 uV per nA at tt (design note "Split of IN's sag, and the recycling input stage", which also splits the old sag into the pair's gm, the fold's loss and OUT's 24 fF). The frames record became three records run side by side.

### Charge arriving during a dump

The event_arrival bench drops single charges of 1.35 and 15 fC, each delivered in 35 ns, into single dumps at 2 nA and reads the change of that dump's packet from the charge balance between the crossings around it. It shares the event_path bench's channel (benches/event_channel.inc) and runs as a bench of its own, because the event_path deck runs ten times in CI (corners, mismatch samples, faults) and the single charges would double its length. A charge that lands 140 ns or more before the bottom plate leaves IN moves the packet by less than 0.03 fC, and one that lands as the plate leaves adds about a quarter of itself at tt (+0.31 fC for 1.35 fC, +3.5 fC for 15 fC). The datasheet gives the whole table.

### Model and logic

The model bench runs at every corner. It simulates the blocks through the corner's netlist (event_path for the comparator's and monostable's timing, model_packet for the drawn core's packet, its growth with current, Cint, IN's sag and the copier's share of a dump, core_write for the residual a calibration leaves, darkres_noise and model_noise for the .noise estimates), writes the model's parameters, runs the model in Icarus with the unchanged controller, and runs the transistor record it is held to: the whole channel with the extracted core, calibrated at 1 nA of dark current, then 2 nA of signal from 170 to 256 us. Both mean periods are taken from the second event on. The model runs with its random terms off there, because ngspice's transient has no noise. The logic bench and the reset test run the model with the controller around it, and the flow takes the controller through the kit's stock OpenROAD flow (CORNERS slow and fast, 5% derate in the SDC) by scripts/flow.tcl, which stops before the flow's `make lvs`, since that fails as installed.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| model_agreement: mean event period at 2 nA, model against transistors | at most 2% | 0.110% (8.0060 against 8.0148 us) | 0.119% (8.7621 against 8.7726 us) | 0.044% (7.2550 against 7.2518 us) | model; transistors with the extracted core | model (run F) |
| inl (stretch): integral nonlinearity over 1000 counts, Poisson packets | at most 1 count | 1.079 counts | 1.012 counts | 0.346 counts | model | model (run F) |
| logic_bench: failures of the self-checking bench around the model | 0 | 0 failures of 70907 checks in both benches | | | model and controller RTL | logic |
| logic_reset: outputs unknown after power-up and a mid-frame reset | 0 | 0 | | | model and controller RTL | logic |
| logic_setup: worst setup slack, slow and fast, 5% derate | at least 0 ns | 78.65 ns (slow) | | | routed controller | flow |
| logic_hold: worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.124 ns (fast) | | | routed controller | flow |
| logic_routing: violations after detailed routing | 0 | 0 | | | routed controller | flow |

The model's parameters at each corner, from run F: a packet of 15.98, 17.49 and 14.48 fC at zero current (tt, ss_cold, ff_hot), growing by 0.0162, 0.0181 and 0.0144 fC per nA; Cint 105.4, 115.3 and 95.6 fF; IN's sag 134.6, 139.9 and 134.7 uV per nA; the comparator's rise delay at 2 nA 218, 265 and 132 ns; the dump pulse 376, 424 and 400 ns. The integral nonlinearity moves by tenths of a count with small changes of these timings (at ff_hot 0.757 counts in run E, 0.346 in run F), because a frame's count is an integer and the charge left on Cint at its edges moves with them. The routed controller has 234 cells on 14005 um2 of core. In run E the planted pulse fault failed model_agreement by 10.5 to 19.5% at the three corners, and the planted recycling-mirror fault (the mirrors drawn with the long channels of a current sink) took the CTIA's margin to 41.7 to 44.9 deg.

`make curve` runs the model bench at tt and copies its curve (doc/curve.csv, generated, naming its run) and parameters (doc/model_params_tt.txt). The committed curve and parameters are those of run F's model bench at tt, which is what `make curve` runs and copies. The curve is the model with its noise on, calibrated at 1 nA of dark current, in 30 logarithmic steps from 10 pA to 5 nA, one 3 ms frame each, with Poisson packets of 3.4 to 8.4 ke-. The integral nonlinearity is the largest deviation from the least-squares line of counts against the deposited charge, over the frames up to 1000 counts, with the change of the charge held on Cint across each frame credited to its count.

Beyond the configurations' own corners, `make corners` runs each block's shortest bench at the crossings of the ranges (ss, ff, sf and fs at 1.08 V and 0 or 70 C, and the passives against the transistors) and writes doc/crossings.md; `make mismatch` runs 20 fixed-seed samples at tt of the event_path bench and of the core's dark write at 4 nA (sweeps/core_mismatch.toml) and writes doc/mismatch.md. Both files are generated, name their run, are committed as they came out, and keep failures; either target fails when a run gives no figure or misses a row. Both records are of commit c510dcc, whose circuits are those of runs E and F, and ran in a clean clone on 2026-12-21 from 18:53 to 19:04 UTC. At the crossings every row was met; the lowest margins are the event pulse at fs, 1.08 V, 70 C (296 ns against at least 250), the phase gap at ff, 1.08 V, 70 C (4.61 ns against at least 2) and the write loop's phase margin with best-case passives at ss (56.9 deg against at least 45), and the core's residual at 4 nA peaks at 9.8 pA (sf, 1.08 V, 0 C). In `make mismatch` (20 samples at tt) the core's residual at 4 nA ranges from 4.6 to 16.3 pA; 19 of the event_path samples ran, with a phase gap of 6.64 to 8.62 ns, a slope error of 0.34 to 0.44%, a pulse of 307 to 452 ns and an overload pulse of 562 to 753 ns, and sample 6 stopped ngspice at 14.99 us, so `make mismatch` exits 1 (see Open items).

### Run cost

CPU seconds from ngspice's rusage at the end of each deck, one thread each, in run E (eight cores shared by the benches that signoff starts together):

| Bench | tt | ss_cold | ff_hot | Runs |
|---|---|---|---|---|
| frames, 0.5 / 2 / 5 nA records, side by side | 173 / 466 / 1036 | | | 3 |
| lossless | 780 | 749 | 826 | 3 |
| darkres (transient and .noise), 0.5 / 4 nA | 128 / 160 | 137 / 139 | 163 / 169 | 6, and 4 mismatch samples of 144 to 175 |
| startup, 0.5 / 4 nA | 29 / 34 | 33 / 33 | 31 / 39 | 6 |
| event_path | 86 | 86 | 87 | 3, and 4 mismatch samples of 74 to 93 |
| model (six decks) | 338 | 325 | 372 | 3 |
| ctia_loop; write_loop | 3; 2 | 3; 1.5 to 2 | 4; 2 | 9 |
| event_arrival (`make arrival`, not in CI) | 244 | 199 | 186 | 3 |

With the core's wire loads (run F, nine runs sharing the eight cores) an event_path run took 113 to 126 s, and the model bench 375 to 402 s. The logic benches take seconds, and the flow took 135 s of wall time on eight cores (86 CPU seconds reported by its steps). The planted faults rerun event_path, the model bench and ctia_loop at three corners after the benches, which took 621 s. Run E took 31.5 minutes of wall time and 137 CPU minutes on 8 cores, against 70 minutes before the frames record was split, and the 5 nA record (17 CPU minutes) sets the floor before the faults. Run G took 45.9 minutes and 214 CPU minutes, and run H 35.6 minutes and 173 CPU minutes. The same decks took about 1.5 times run E's CPU seconds there (the 5 nA record 1609 s against 1036 s), with the event path's wire loads as the only change to the benches. The 30 minutes that the specification aims at are missed in both runs (signoff/pending, frames_cpu).

## Use

    make typ        # whole channel at tt: three records side by side, each with power-up, calibration and one 200 us frame at 0.5, 2 or 5 nA
    make corners    # crossings of the ranges, each block's shortest bench; writes doc/crossings.md
    make mismatch   # 20 fixed-seed mismatch samples of event_path and core_write; writes doc/mismatch.md
    make layout     # draw the core in Magic, write build/layout/core.gds and doc/core_layout.png
    make core       # make layout, then the core's sign-off (signoff/core.toml)
    make curve      # model bench at tt, then the model's counting curve; writes doc/curve.csv
    make logic      # logic bench and reset test around the model, then the controller's OpenROAD flow
    make datasheet  # plots of doc/datasheet.md from the last signoff run and doc/curve.csv
    make plots      # the same plots drawn into build/datasheet/plots, leaving doc/ alone
    make packets    # rewrite the frames records' packet files in tests/cases

`make typ`, `make corners`, `make mismatch` and `make curve` build the core's GDS first when it is missing, since the channel's benches simulate its extraction. `make typ` runs the frames bench, which starts the three records as separate single-threaded ngspice runs, each in its own folder under the bench's run folder, and prints the count of each frame, the count expected from its packets' charge, the charge per event, the power of each record and the CPU and wall seconds of each. `make datasheet` refreshes doc/datasheet/figures.csv from build/signoff/chargecount when a signoff run has left it there, and otherwise draws from the committed file. `make core` runs the core's whole sign-off: Magic build, DRC, LVS, capacitance extraction and the extracted core_write bench at every corner.

The project needs ngspice 45, Icarus Verilog 13, Magic, KLayout, OpenROAD with the kit's stock flow under FLOW_HOME, gnuplot (Debian's gnuplot-nox), the IHP SG13G2 kit under PDK_ROOT, Tcl 8.6 with tcllib, and the sign-off command `signoff`. signoff judges the benches against the specification's rows, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every unmet row with its reason and best figure.

## Testing

    make test       # what CI runs: unit tests, the core with its sign-off, signoff on the channel, then the datasheet's plots into build/

`make test` stops at the first signoff run that does not end in a pass or an open verdict, and runs the core's sign-off once, as part of `make core`. It draws the datasheet's plots into build/datasheet/plots from the channel's run, so a missing gnuplot fails it, and leaves the committed plots in doc/datasheet as they are. `bash .ci/run` installs what it needs, gnuplot-nox among it, checks for the tools the machine provides and runs `make test` with an empty HOME, and prints signoff/pending at the end.

## Open items

signoff/pending lists, with their reasons:

- the frames bench's run cost, 28 CPU minutes against the plan's 8, which holds CI at 31.5 to 46 minutes (three runs) against the 30 that the specification aims at (doc/notes/event-run-cost.md);
- the stretch row dark_calibration_stretch (40 pA), missed at 4 nA at every corner (best 71.87 pA at ss_cold), since 3 sigma of the frozen noise alone is about 64 pA; the 85 pA target is met;
- the stretch row inl (1 count), missed by the model at tt (1.079 counts) and ss_cold (1.012), and the lossless target of 0.45%, missed at every corner (best 0.459% at tt). Both come from the packet's growth of about 0.1% per nA of input current. A sag of 120 uV per nA needs about 12% more Gm than the 1.45 uW power target leaves, or about 14 fF less on OUT; three attempts are recorded in doc/notes/ctia-sag-split.md;
- the comparator, monostable, bias and control inverters, which are still schematics with estimated loads, so review findings W2 and W3 stay open until the whole channel is drawn;
- sample 6 of `make mismatch`'s event_path samples, where ngspice stops at 14.99 us. In the record of commit 43e180d sample 14 stopped instead; three circuit changes and then the core's wire loads on the event path each moved the stop to other samples (doc/notes/event-mismatch-sample-stop.md).

Known and not mended here:

- The monostable's inner nets and the comparator carry no estimated wiring, and the timers' ramps take their capacitance from the detectors' gates, so the pulse, recovery and phase times move once those blocks are drawn. At ff_hot the comparator and monostable draw 71 nA idle and the monostable averages 88 nA at 5 nA input (19 nA at tt, against its 20 nA share); power is specified at tt only (doc/notes/bias-current-budget.md).
- The model's packet is characterised with full 375 ns dump phases, so it does not follow a dump that ends before the CTIA has taken the packet, nor a charge that lands in the last 100 ns of a dump. The event_pulse row keeps the pulse above 250 ns, and the planted pulse fault relies on exactly this difference.
- The model leaves out the noise below 1 kHz, a slow drift common to the packets of a frame.
- The frozen-noise estimate integrates the gate's noise from 1 Hz, so the recycling mirrors' flicker noise below 1 kHz (about 100 uV of the 200 uV on G at ff_hot) is counted as frozen, which is the cautious reading.
- The core has grown to 142 x 102 um with Chold at 3 pF, beside its transistor rows. Drawing the whole channel within 100 x 100 um needs the MIM capacitors over the devices.
