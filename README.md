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
       |                         +--[loop cap 250 fF, SLOW]           |  ^ DUMP_EN
       +--< copier (cascoded, gate G, Chold 1 pF) <--+                | PHI_D, PHI_A
       |                                                              v
       +--< Creset bottom plate during PHI_D -------------------[reset network]
```

| Block | Source | Contents |
|---|---|---|
| Bias | circuits/bias.spice | cascode mirror of the 100 nA IBIAS; separate 25 nA lines VBPE and VBNE, decoupled by 200 fF, for the comparator and the monostable |
| CTIA | circuits/ctia.spice | folded-cascode OTA with a thick-oxide PMOS input pair, Cint (two 50 fF units), C_AZ, the auto-zero T switch and the CLR T switch across Cint |
| Reset network | circuits/resetnet.spice | Creset (two 50 fF units, in one common-centroid array with Cint) and four NMOS switches |
| Dark memory | circuits/darkmem.spice | cascoded NMOS copier, thick-oxide write switch with half-size dummy, Chold 1 pF, level shifter to VSW, and the 250 fF loop capacitor that joins the write loop at its end |
| Comparator | circuits/comparator.spice | two stages, continuous time, output through a current-limited chain of thick-oxide inverters |
| Monostable | circuits/monostable.spice | three ramp timers (pulse, recovery, phase gap) into thick-oxide detector chains; no latch and no Schmitt trigger; non-overlapping PHI_D and PHI_A, EVENT |
| Core | circuits/core.spice, layout/core.tcl | CTIA, reset network and dark memory: the drawn and extracted cell |
| Channel | circuits/channel.spice | the analog top, with input inverters for the logic's controls |
| Frame controller | rtl/chargecount_ctrl.sv | calibration sequence, synchronisers and the saturating 10-bit counter |

The calibration runs on a 10 MHz clock after reset: auto-zero from the start (C_AZ is sampled once, here), the write switch closes at 5 us and the copier's write starts at 10 us, the loop capacitor joins at 120 us, hold at 140 us, the loop capacitor leaves at 141 us, CLR empties Cint from 145 to 155 us, and acquisition starts at 155 us. The design notes in doc/notes give the reason for each step and each failure met on the way, and doc/design_review.rst lists the review's findings with the run or test that covers each.

## Core layout

![core layout](doc/core_layout.png)

The core is one Magic cell of 128.15 x 80.53 um (10320 um2, the area that run B below reports), drawn by layout/core.tcl (`make core`, which also writes the picture above). Cint and Creset are one common-centroid array of four 50 fF units with dummies; C_AZ, Chold and the loop capacitor sit beside it. signoff/core.toml checks it: DRC clean, LVS matched against circuits/core.spice, and the core_residual row (net input current of the core alone 20 to 60 us after hold) at every corner on the capacitance-only extraction.

The extraction puts 0 fF between OUT and N and 0.031 fF between OUT and G (doc/notes/layout-hold-coupling.md). At hold OUT falls from its write level to VREF, 0.29 V at ss_cold and 4 nA in run A below, so the coupling moves G by 9.0 uV, which is 1.2 pA of copier current (4 nA x 9.0 uV / 30.4 mV of n·UT, from run A's darkres bench): about 7% of the 16.6 pA residual there. This is a hand estimate from the extracted capacitance and run A's figures; the residual itself is simulated with the extracted core.

## Results

Run A is `signoff run signoff/chargecount.toml` on 2026-12-21 (05:48 to 06:55 UTC) on the circuits, benches and signoff configurations of commit 43e180d; the commits that add this README change none of them. It ended in SIGNOFF OPEN: lock and the planted fault passed, and 18 of the 24 specification items passed; the other six are the rows of the model, the logic bench and the flow, which are not built yet and stand in signoff/pending. Every bench that includes the core (frames, lossless, startup, darkres) simulates the core from its extracted layout inside the transistor channel; the other blocks are schematics, which is why signoff's own record marks these figures as schematic ones. The loop benches (ctia_loop, write_loop) and event_path use the CTIA and reset network schematics with the wire loads read from the core's extraction, because their AC loop break sits on a node inside the core. ss_cold is ss, 1.08 V, 0 C with worst-case passives; ff_hot is ff, 1.32 V, 70 C with best-case passives. The mismatch column gives the range over the configuration's fixed-seed samples at tt: 4 for the dark residual (locked), 4 for the event path.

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
| core_residual, core alone, at 0.5 / 4 nA | at most 120 pA | 2.70 / 10.58 pA | 2.72 / 9.34 pA | 2.66 / 7.25 pA | 6.9 to 15.2 pA at 4 nA (20 samples, make mismatch) | extracted core | core_write (signoff/core.toml, run B) |

The charge per event is the channel's own, about 15.2 to 17.6 fC by corner (Creset, VTH - VREF and the switches' injection); its error against 15 fC does not bind before trim, and the rows judge its constancy and the counts against it. The frozen-noise figure is a .noise estimate at the end of the write (ngspice devices are silent in transient), with the detector's shot noise 2qI injected; it is not a simulated noise record. The stretch rows (dark residual and calibration under 40 pA) are met by the residual alone and missed by the calibration at 4 nA (93 to 104 pA), which the noise sets.

Run B is `signoff run signoff/core.toml` on 2026-12-21 (06:23 UTC, 37 s on 8 cores) on the same commit: DRC clean, LVS matched, capacitance-only extraction, core_residual at the three corners and the planted fault (Creset's bottom plate on IN, caught by LVS). It ended in SIGNOFF PASS, with the core's area 10320 um2.

Beyond the configurations' own corners, `make corners` runs each block's shortest bench at the crossings of the ranges (ss, ff, sf and fs at 1.08 V and 0 or 70 C, and the passives against the transistors) and writes doc/crossings.md; `make mismatch` runs 20 fixed-seed samples at tt of the event_path bench and of the core's dark write at 4 nA (sweeps/core_mismatch.toml) and writes doc/mismatch.md. Both files are generated, name their run, are committed as they came out, and keep failures; either target fails when a run gives no figure or misses a row. At the crossings every row was met on commit 43e180d; the lowest margins are the event pulse at fs, 1.08 V, 70 C (295 ns against at least 250) and the write loop's phase margin with best-case passives at ss (60.9 deg against at least 45), and the core's residual at 4 nA peaks at 21.8 pA (sf, 1.08 V, 70 C). In `make mismatch` (20 samples at tt, on the same design) the core's residual at 4 nA ranges from 6.9 to 15.2 pA; 19 of the event_path samples ran, with a phase gap of 6.46 to 9.62 ns, a slope error of 0.48 to 0.60%, a pulse of 306 to 442 ns and an overload pulse of 562 to 739 ns, and sample 14 stopped ngspice at 77.55 us (see Open items).

### Run cost

CPU seconds from ngspice's rusage at the end of each deck, one thread each, in the first CI run below, on commit f77a01b (run A's are about half as large again, since `make mismatch` ran beside it on the same cores):

| Bench | tt | ss_cold | ff_hot | Runs |
|---|---|---|---|---|
| frames | 2346 | | | 1 |
| lossless | 1316 | 1251 | 1410 | 3 |
| darkres (transient and .noise), 0.5 / 4 nA | 269 / 299 | 284 / 299 | 301 / 304 | 6, and 4 mismatch samples of 257 to 291 |
| startup, 0.5 / 4 nA | 50 / 52 | 60 / 59 | 56 / 57 | 6 |
| event_path | 146 | 133 | 161 | 3, and 4 mismatch samples of 141 to 153 |
| ctia_loop; write_loop | 4; 4 | 4; 1 to 3 | 3; 3 | 9 |

The frames record sets CI's wall time: it takes 39 CPU minutes against the plan's 8 (signoff/pending, frames_cpu; attempts in doc/notes/event-run-cost.md). `bash .ci/run` in a fresh clone with an empty HOME took 47.8 minutes of wall time on 8 cores (169 CPU minutes) on commit f77a01b (2026-12-21 06:34 to 07:22 UTC, its first 20 minutes beside run A's frames record on one core), and 47.6 minutes (165 CPU minutes) on commit 5cecf42, whose circuits, benches and configurations are the same (07:40 to 08:28 UTC, alone). Both printed the same figures as run A and ended in SIGNOFF OPEN for the channel (lock N/A, since CI has no lock to compare with) and SIGNOFF PASS for the core. The plan's 30 minutes are missed because of the frames record, which starts a few minutes into the channel's signoff run and then takes 39 CPU minutes on one core.

## Use

    make typ        # whole channel at tt: power-up, calibration, 200 us frames at 0.5, 2 and 5 nA
    make core       # draw the core in Magic, write build/layout/core.gds and doc/core_layout.png
    make corners    # crossings of the ranges, each block's shortest bench; writes doc/crossings.md
    make mismatch   # 20 fixed-seed mismatch samples of event_path and core_write; writes doc/mismatch.md
    make test       # what CI runs: unit tests, the core, then signoff on every configuration

The project needs ngspice 45, Icarus Verilog 13, Magic, KLayout, the IHP SG13G2 kit under PDK_ROOT, Tcl 8.6 with tcllib, and the sign-off command `signoff`. signoff judges the benches against the specification's rows, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every unmet row and every part not built yet, with its reason; `make test` prints it at the end.

## Open items

signoff/pending lists, with their reasons:

- the real-number model of the channel, the logic bench around it, the controller's OpenROAD flow, their planted faults and the datasheet, which are not built yet, and the six specification rows that need them;
- the frames record's run cost, 39 CPU minutes against the plan's 8 (doc/notes/event-run-cost.md);
- the stretch row dark_calibration_stretch (40 pA), missed at 4 nA at every corner (best 93.2 pA at ss_cold), since the frozen noise alone is about 75 pA at 3 sigma;
- sample 14 of `make mismatch`'s event_path samples, where ngspice stops at 77.55 us; three circuit changes each moved the stop to other samples and were dropped (doc/notes/event-mismatch-sample-stop.md).

Known and not mended here: the monostable's inner nets and the comparator carry no estimated wiring, and the timers' ramps take their capacitance from the detectors' gates, so the pulse, recovery and phase times move once those blocks are drawn. At ff_hot the comparator and monostable draw 71 nA idle and the monostable averages 88 nA at 5 nA input (19 nA at tt, against its 20 nA share); power is specified at tt only (doc/notes/bias-current-budget.md).
