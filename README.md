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

The core is one Magic cell of 128.15 x 80.53 um (10320 um2, the area that run D below reports), drawn by layout/core.tcl (`make core`, which also writes the picture above). Cint and Creset are one common-centroid array of four 50 fF units with dummies; C_AZ, Chold and the loop capacitor sit beside it. signoff/core.toml checks it: DRC clean, LVS matched against circuits/core.spice, and the core_residual row (net input current of the core alone 20 to 60 us after hold) at every corner on the capacitance-only extraction.

The extraction puts 0 fF between OUT and N and 0.031 fF between OUT and G (doc/notes/layout-hold-coupling.md). At hold OUT falls from its write level to VREF, 0.29 V at ss_cold and 4 nA in run C below, so the coupling moves G by 9.0 uV, which is 1.2 pA of copier current (4 nA x 9.0 uV / 30.4 mV of n·UT, from run C's darkres bench): about 7% of the 16.6 pA residual there. This is a hand estimate from the extracted capacitance and run C's figures; the residual itself is simulated with the extracted core.

## Results

The datasheet (doc/datasheet.md) gives the channel's pins, operating conditions, calibration sequence and electrical table as a user guide, with its curves and the noise estimate. The figures below and there come from these runs:

- Run C is `signoff run signoff/chargecount.toml` on 2026-12-21 (11:01 to 12:14 UTC), on commit a314a5a. The commits after it change the Makefile, .ci/run, signoff/pending and the documents, gather the model and its controller into one module for the model's and logic's testbenches, and let the model bench's line fits share one procedure; CI on commit 9d4e7cb printed the same figures. Run C ended in SIGNOFF PASS: the lock, all 24 specification items and the three planted faults passed (the pulse fault failed model_agreement by 22.5 to 24.8% at the three corners, as it should).
- Run D is `signoff run signoff/core.toml` right after it on the same commit. It ended in SIGNOFF PASS (12:14 to 12:15 UTC, 29 s): DRC clean, LVS matched, capacitance-only extraction, core_residual at the three corners and the planted fault (Creset's bottom plate on IN, caught by LVS).

Every bench that includes the core (frames, lossless, startup, darkres, the model's packet, core_write and record benches) simulates the core from its extracted layout inside the transistor channel; the other blocks are schematics, which is why signoff's own record marks these figures as schematic ones. The loop benches (ctia_loop, write_loop), event_path and the model's noise bench use the CTIA and reset network schematics with the wire loads read from the core's extraction, because their AC loop break sits on a node inside the core. ss_cold is ss, 1.08 V, 0 C with worst-case passives; ff_hot is ff, 1.32 V, 70 C with best-case passives. The mismatch column gives the range over the configuration's fixed-seed samples at tt: 4 for the dark residual (locked), 4 for the event path.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch (tt) | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| lossless: charge per event over 2 to 5 nA against 0.5 to 2 nA | at most 1% | 0.629% | 0.630% | 0.712% | | extracted core | lossless |
| counting: frame count at 2 nA | at most 1 count | 0.056 | 0.242 | 0.607 | | extracted core | lossless |
| frame_counts: worst of 0.5, 2, 5 nA frames with packets | at most 1 count | 0.42 (6, 24 and 66 counts against 6.00, 24.42 and 65.58) | | | | extracted core | frames |
| power: both rails over the 5 nA frame | at most 1.5 uW | 1.21 uW | | | | extracted core | frames |
| dark_residual, 1 ms after hold, at 0.5 / 4 nA | at most 120 pA (stretch 40) | 3.69 / 20.97 pA | 3.05 / 16.55 pA | 4.41 / 28.69 pA | 19.6 to 25.3 pA at 4 nA | extracted core | darkres |
| dark_calibration: residual plus 3 sigma of frozen noise, at 0.5 / 4 nA | at most 120 pA (stretch 40) | 13.8 / 95.2 pA | 14.0 / 93.2 pA | 14.1 / 100.6 pA | 93.2 to 103.6 pA at 4 nA | extracted core | darkres |
| frozen noise, rms, at 0.5 / 4 nA (.noise estimate) | | 3.36 / 24.8 pA | 3.64 / 25.6 pA | 3.24 / 24.0 pA | 24.6 to 26.1 pA | extracted core | darkres |
| startup at 0.5 / 4 nA | at most 200 us | 167.25 us | 167.25 us | 167.25 us | | extracted core | startup |
| net input current in acquisition at 0.5 / 4 nA | | 3.5 / 15.4 pA | 2.8 / 10.9 pA | 4.8 / 21.7 pA | | extracted core | startup |
| ctia_phase_margin, Creset off IN (on IN) | at least 55 deg | 68.9 (74.8) deg | 69.6 (76.9) deg | 69.9 (74.9) deg | | schematic, extracted wire loads | ctia_loop |
| write_loop_phase_margin at 0.5 / 4 nA | at least 45 deg | 83.5 / 63.1 deg | 83.4 / 63.8 deg | 83.2 / 62.0 deg | | schematic, extracted wire loads | write_loop |
| event_pulse, shortest / longest (overload) | 250 to 800 ns | 375 / 651 ns | 423 / 644 ns | 400 / 620 ns | 316 to 381 / 572 to 655 ns | schematic, extracted wire loads | event_path |
| event_recovery: recovery less the comparator's fall delay | at least 0 ns | 264 ns | 325 ns | 234 ns | 209 to 293 ns | schematic, extracted wire loads | event_path |
| event_nonoverlap: gap between PHI_D and PHI_A at 0.3 V | at least 2 ns | 7.46 ns | 13.25 ns | 5.13 ns | 6.99 to 9.20 ns | schematic, extracted wire loads | event_path |
| event_charge: supply charge of comparator and monostable per event at 5 nA | at most 0.15 pC (tt) | 0.072 pC | 0.056 pC | 0.243 pC | 0.073 to 0.074 pC | schematic, extracted wire loads | event_path |
| event_packet_mismatch: charge per event, slope 2 to 5 nA against 0.5 to 2 nA | at most 1% | 0.52% | 0.51% | 0.56% | 0.46 to 0.57% | schematic, extracted wire loads | event_path |
| core_residual, core alone, at 0.5 / 4 nA | at most 120 pA | 2.70 / 10.58 pA | 2.72 / 9.34 pA | 2.66 / 7.25 pA | 6.9 to 15.2 pA at 4 nA (20 samples, make mismatch) | extracted core | core_write (signoff/core.toml, run D) |

The charge per event is the channel's own, about 14.5 to 17.6 fC by corner (Creset, VTH - VREF and the switches' injection); its error against 15 fC does not bind before trim, and the rows judge its constancy and the counts against it. The frozen-noise figure is a .noise estimate at the end of the write (ngspice devices are silent in transient), with the detector's shot noise 2qI injected; it is not a simulated noise record. The stretch rows are printed and gate nothing: the dark residual under 40 pA is met by the residual alone and missed by the calibration at 4 nA (93 to 104 pA), which the noise sets, and the model's integral nonlinearity misses 1 count.

### Model and logic

The model bench runs at every corner. It simulates the blocks through the corner's netlist (event_path for the comparator's and monostable's timing, model_packet for the drawn core's packet, its growth with current, Cint, IN's sag and the copier's share of a dump, core_write for the residual a calibration leaves, darkres_noise and model_noise for the .noise estimates), writes the model's parameters, runs the model in Icarus with the unchanged controller, and runs the transistor record it is held to: the whole channel with the extracted core, calibrated at 1 nA of dark current, then 2 nA of signal from 170 to 256 us. Both mean periods are taken from the second event on. The model runs with its random terms off there, because ngspice's transient has no noise. The logic bench and the reset test run the model with the controller around it, and the flow takes the controller through the kit's stock OpenROAD flow (CORNERS slow and fast, 5% derate in the SDC) by scripts/flow.tcl, which stops before the flow's `make lvs`, since that fails as installed.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| model_agreement: mean event period at 2 nA, model against transistors | at most 2% | 0.174% (8.0019 against 8.0158 us) | 0.145% (8.7656 against 8.7783 us) | 0.194% (7.2640 against 7.2499 us) | model; transistors with the extracted core | model |
| inl (stretch): integral nonlinearity over 1000 counts, Poisson packets | at most 1 count | 1.496 counts | 1.502 counts | 1.094 counts | model | model |
| logic_bench: failures of the self-checking bench around the model | 0 | 0 failures of 70907 checks in both benches | | | model and controller RTL | logic |
| logic_reset: outputs unknown after power-up and a mid-frame reset | 0 | 0 | | | model and controller RTL | logic |
| logic_setup: worst setup slack, slow and fast, 5% derate | at least 0 ns | 78.65 ns (slow) | | | routed controller | flow |
| logic_hold: worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.124 ns (fast) | | | routed controller | flow |
| logic_routing: violations after detailed routing | 0 | 0 | | | routed controller | flow |

The model's parameters at each corner, from the same run: a packet of 15.98, 17.51 and 14.52 fC at zero current (tt, ss_cold, ff_hot), growing by 0.022 to 0.023 fC per nA; Cint 105.4, 115.3 and 95.7 fF; IN's sag 190, 185 and 210 uV per nA; the comparator's rise delay at 2 nA 218, 265 and 132 ns; the dump pulse 375, 423 and 400 ns. The routed controller has 234 cells on 14005 um2 of core.

`make curve` runs the model bench at tt and copies its curve (doc/curve.csv, generated, naming its run) and parameters (doc/model_params_tt.txt). The curve is the model with its noise on, calibrated at 1 nA of dark current, in 30 logarithmic steps from 10 pA to 5 nA, one 3 ms frame each, with Poisson packets of 3.4 to 8.4 ke-. The integral nonlinearity is the largest deviation from the least-squares line of counts against the deposited charge, over the frames up to 1000 counts, with the change of the charge held on Cint across each frame credited to its count.

Beyond the configurations' own corners, `make corners` runs each block's shortest bench at the crossings of the ranges (ss, ff, sf and fs at 1.08 V and 0 or 70 C, and the passives against the transistors) and writes doc/crossings.md; `make mismatch` runs 20 fixed-seed samples at tt of the event_path bench and of the core's dark write at 4 nA (sweeps/core_mismatch.toml) and writes doc/mismatch.md. Both files are generated, name their run, are committed as they came out, and keep failures; either target fails when a run gives no figure or misses a row. Both records are of commit 43e180d, whose circuits are those of run C. At the crossings every row was met; the lowest margins are the event pulse at fs, 1.08 V, 70 C (295 ns against at least 250) and the write loop's phase margin with best-case passives at ss (60.9 deg against at least 45), and the core's residual at 4 nA peaks at 21.8 pA (sf, 1.08 V, 70 C). In `make mismatch` (20 samples at tt) the core's residual at 4 nA ranges from 6.9 to 15.2 pA; 19 of the event_path samples ran, with a phase gap of 6.46 to 9.62 ns, a slope error of 0.48 to 0.60%, a pulse of 306 to 442 ns and an overload pulse of 562 to 739 ns, and sample 14 stopped ngspice at 77.55 us (see Open items).

### Run cost

CPU seconds from ngspice's rusage at the end of each deck, one thread each, in run C (eight cores shared by the benches that signoff starts together):

| Bench | tt | ss_cold | ff_hot | Runs |
|---|---|---|---|---|
| frames | 2833 | | | 1 |
| lossless | 1344 | 1251 | 1467 | 3 |
| darkres (transient and .noise), 0.5 / 4 nA | 231 / 259 | 234 / 259 | 253 / 295 | 6, and 4 mismatch samples of 262 to 287 |
| startup, 0.5 / 4 nA | 49 / 53 | 58 / 54 | 54 / 52 | 6 |
| event_path | 131 | 127 | 143 | 3, and 4 mismatch samples of 138 to 142 |
| model (six decks; the transistor record is 300 to 329 of it) | 525 | 496 | 559 | 3 |
| ctia_loop; write_loop | 4; 3 | 4; 2 to 3 | 4; 3 to 4 | 9 |

The logic benches take seconds, and the flow took 206 s of wall time on eight cores (142 CPU seconds reported by its steps). The planted faults rerun event_path and the model bench at three corners after the benches, and the frames record sets the wall time before them: it takes 39 to 47 CPU minutes against the plan's 8 (signoff/pending, frames_cpu; attempts in doc/notes/event-run-cost.md). `bash .ci/run` in a fresh clone of commit ab5d72b with an empty HOME took 67 minutes of wall time on 8 cores (12:17 to 13:24 UTC on 2026-12-21), with 218 CPU minutes in ngspice, 33 of them in the planted faults. It printed the same figures as run C and ended in SIGNOFF PASS for the channel (lock N/A, since CI has no lock to compare with) and for the core, with 161 tcltest cases passed and none failed. CI on commit 9d4e7cb, after the review of the change, took 70 minutes (13:29 to 14:39 UTC) and printed the same figures with the same verdicts. The plan's 30 minutes are missed: the frames record alone takes 42 minutes of wall time there, and the model fault's three corners follow it.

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

- the frames record's run cost, 39 CPU minutes against the plan's 8, which holds CI near 50 minutes against the 30 aimed for (doc/notes/event-run-cost.md);
- the stretch row dark_calibration_stretch (40 pA), missed at 4 nA at every corner (best 93.2 pA at ss_cold), since the frozen noise alone is about 75 pA at 3 sigma;
- the stretch row inl (1 count), missed by the model at every corner (best 1.094 counts at ff_hot), since the packet grows by about 0.14% per nA of input current and bows the counts by more than a count over the range;
- sample 14 of `make mismatch`'s event_path samples, where ngspice stops at 77.55 us; three circuit changes each moved the stop to other samples and were dropped (doc/notes/event-mismatch-sample-stop.md).

Known and not mended here:

- The monostable's inner nets and the comparator carry no estimated wiring, and the timers' ramps take their capacitance from the detectors' gates, so the pulse, recovery and phase times move once those blocks are drawn. At ff_hot the comparator and monostable draw 71 nA idle and the monostable averages 88 nA at 5 nA input (19 nA at tt, against its 20 nA share); power is specified at tt only (doc/notes/bias-current-budget.md).
- The model's packet is characterised with full 375 ns dump phases, so it does not follow a dump that ends before the CTIA has taken the packet. The event_pulse row keeps the pulse above 250 ns, and the planted circuit fault relies on exactly this difference.
- The model leaves out the noise below 1 kHz, a slow drift common to the packets of a frame.
