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
| Bias | circuits/bias.spice, layout/bias.tcl | cascode mirror of the 100 nA IBIAS; separate 25 nA lines VBPE and VBNE for the comparator and the monostable, VBPE from arrays of 16 units and decoupled by 400 fF, VBNE by 200 fF |
| CTIA | circuits/ctia.spice | recycling folded-cascode OTA: a thick-oxide PMOS input pair split into halves, 1 to 2 thin-oxide mirrors that recycle one half of each side into the other side's fold node, NMOS and PMOS cascodes; Cint (two 50 fF units), C_AZ, the auto-zero T switch and the CLR T switch across Cint |
| Reset network | circuits/resetnet.spice | Creset (two 50 fF units, in one common-centroid array with Cint) and four NMOS switches |
| Dark memory | circuits/darkmem.spice | cascoded NMOS copier, thick-oxide write switch with half-size dummy, Chold 3 pF, level shifter to VSW, and the 500 fF loop capacitor that joins the write loop at its end |
| Comparator | circuits/comparator.spice, layout/comparator.tcl | two stages, continuous time, on the event rails VDDE and VSSE; a two-stage thick-oxide detector makes one edge at each crossing and a minimum inverter drives COMP |
| Monostable | circuits/monostable.spice, layout/monostable.tcl | on VDDE and VSSE: a pulse timer (twelve current units into a 6.3 fF MIM ramp) and a recovery timer (two units into a 2.2 fF MIM ramp, with a second detector on the same ramp for the phase wait), each into a two-stage thick-oxide detector; no latch and no Schmitt trigger; non-overlapping PHI_D and PHI_A, EVENT |
| Core | circuits/core.spice, layout/core.tcl | CTIA, reset network and dark memory: the drawn cell whose extraction the channel benches simulate |
| Control inverters | circuits/controls.spice, layout/controls.tcl | two minimum inverters for each of AZ, SAMPLE, SLOW, CLR and DUMP_EN, so that both phases of each come from local gates |
| Channel | circuits/channel.spice, layout/channel.tcl | the analog top: every block above in one drawn cell, with the comparator and monostable on their own rails VDDE and VSSE, joined to VDD and VSS outside the channel |
| Frame controller | rtl/chargecount_ctrl.sv | calibration sequence, synchronisers and the saturating 10-bit counter |
| Model | model/chargecount_model.sv, model/chargecount_channel.sv | real-number model of the analog channel for Icarus, and the model with the controller around it, with its period and curve testbenches |
| Logic benches | benches/logic_tb.sv, benches/logic_reset_tb.sv | self-checking bench and reset test of the controller around the model |
| Logic flow | flow/, scripts/flow.tcl | the controller in the kit's stock OpenROAD flow |

The calibration runs on a 10 MHz clock after reset: auto-zero from the start (C_AZ is sampled once, here), the write switch closes at 5 us and the copier's write starts at 10 us, the loop capacitor joins at 120 us, hold at 140 us, the loop capacitor leaves at 141 us, CLR empties Cint from 145 to 155 us, and acquisition starts at 155 us. The design notes in doc/notes give the reason for each step and each failure met on the way, and doc/design_review.rst lists the review's findings with the run or test that covers each.

## Layout

![channel layout](doc/channel_layout.png)

The whole analog channel is one Magic cell of 100.00 x 96.97 um (9697 um2), drawn by layout/channel.tcl from five cells, each drawn by its own short Tcl script with every device placed and every net listed by hand: the core (layout/core.tcl, 100.00 x 71.71 um), the bias (layout/bias.tcl, 43.20 x 17.50 um), the control inverters (layout/controls.tcl), the comparator (layout/comparator.tcl) and the monostable (layout/monostable.tcl, 31.51 x 19.70 um). The channel fits the 100 um top of the 50 to 100 um pitch that "A 70 um x 70 um CMOS Digital Active Pixel Sensor for Digital Mammography and X-ray Imaging" calls practical (section 1), and it is about twice the area of that paper's own 70 x 70 um pixel in 0.18 um CMOS (section 3). `make layout` draws every cell and the channel and writes the picture above (and doc/core_layout.png for the core alone).

The core takes the top of the cell with IN at its west edge. Its MIM capacitors lie over its own transistors: the OTA under C_AZ and the common-centroid Cint and Creset array at the west end, the dark memory under Chold at the east. The bias, the control inverters, the comparator and the monostable line the foot, with the monostable and EVENT at the east end. PHI_D and PHI_A run along the core's foot between a VSS rail and a VSS track, and under Chold's VSS plate, to the reset switches beside IN. The comparator and the monostable have their own rails, VDDE and VSSE, and every NMOS bulk of both sits on the substrate, which the whole channel taps with VSS (design notes "Compact core floorplan" and "Channel floorplan").

Two configurations sign off the drawn cells. signoff/core.toml checks the core alone (DRC, LVS against circuits/core.spice, and the core_residual row at every corner on its capacitance-only extraction, with a planted Creset fault that LVS must catch). signoff/channel.toml checks the channel: DRC, LVS against circuits/channel.spice, the channel_residual row (net input current of the whole channel 20 to 60 us after hold, dumps off) at every corner on the channel's extraction, two rows that hold the cell within 100 x 100 um, and a planted fault that leaves the pulse ramp's capacitor unconnected, which LVS must catch. `make core` draws the cells and runs both.

doc/coupling.md reports the extraction's coupling of PHI_D, PHI_A, EVENT and the control lines to IN, OUT, N and G, with the charge that each edge moves (`make coupling`, after `make core`). The phase lines couple 6.5 aF to IN and about 25 to 30 aF to OUT, under 0.24% of a packet an edge, and nothing to N or G. EVENT couples to none of them. The largest couplings are AZ to IN (173 aF) and to N (71 aF, 85 uV on C_AZ), which move only at the end of the reset, when the auto-zero switch opens, and the hold controls to G (2.3 to 6.7 aF, at most 2.7 uV or 0.37 pA at 4 nA).

The channel benches of signoff/chargecount.toml do not simulate the channel's extraction yet. They simulate the core's extraction with the bias, control inverters, comparator and monostable as schematics, and the event path with estimated wire on its inner nets. The drawn event path carries more: 3.92 and 4.97 fF of wiring on the pulse and recovery ramps against 1.5 and 1 fF estimated, and 21.7 and 24.4 fF on PHI_D and PHI_A, most of it the core's foot route. With those loads the charge per event rises to about 0.206 pC against the 0.15 pC row, so the event path is to be re-centred on its drawn loads before the channel becomes the benches' leaf (signoff/pending, channel_leaf and ramp_wiring; design note "Drawn loads on the event path").

## Results

The datasheet (doc/datasheet.md) gives the channel's pins, operating conditions, calibration sequence and electrical table as a user guide, with its curves and the noise estimate. The figures below come from run J unless a row names another run:

- Run J is the CI run, `bash .ci/run` in a fresh clone of commit fb5ede6 with an empty HOME, on 2026-12-22 from 01:00 to 01:42 UTC on 8 cores (41 minutes of wall time). Its 208 tcltest cases passed. `signoff run signoff/core.toml` and `signoff run signoff/channel.toml` ended in SIGNOFF PASS (DRC clean, LVS matched, their residual rows at the three corners, the channel's two size rows, and each planted layout fault caught by LVS), and `signoff run signoff/chargecount.toml` ended in SIGNOFF PASS: all 24 specification items and the four planted faults passed, with the lock N/A because CI has no lock to compare with. The commits after fb5ede6 change only the documents, signoff/pending, the datasheet's plots and the model curve, the last two copied from run J's folders.
- Run I, the CI run of commit 1b84b48 before it (00:19 to 00:54 UTC), failed: the core and the channel passed their sign-off, but four benches (ctia_loop, write_loop and the darkres and model noise decks) still instantiated the comparator without its new substrate pin, so their rows gave no value. fb5ede6 adds the pin there, and puts the drawn channel's wire loads on the benches that keep the schematic CTIA.
- The event path's sections of the crossings and mismatch records (doc/crossings.md, doc/mismatch.md) were written by the event path's design work on commit 24a3b22 (the mismatch record with uncommitted changes), as their headers say, before the benches took the drawn channel's wire loads on IN, OUT and N; the other benches' sections are carried over from commit c510dcc, before the core was redrawn. `make corners` and `make mismatch` were not rerun on the final commit.

The benches that include the core (frames, lossless, startup, darkres, the model's packet and record benches) simulate the core from its extracted layout inside the transistor channel; the bias, control inverters, comparator and monostable are schematics there, which is why signoff's record marks these figures as schematic ones. The loop benches (ctia_loop, write_loop), event_path and the model's noise bench use the CTIA and reset network schematics with wire loads read from the drawn channel's extraction, because their AC loop break sits on a node inside the core; event_path also carries estimated wire on every inner net of the comparator and monostable. The channel's own extraction is signed off by signoff/channel.toml (section Layout). ss_cold is ss, 1.08 V, 0 C with worst-case passives; ff_hot is ff, 1.32 V, 70 C with best-case passives. The mismatch column gives the range over the configuration's four fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch (tt) | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| lossless: charge per event over 2 to 5 nA against 0.5 to 2 nA | at most 1% (target 0.45%, stretch) | 0.518% | 0.523% | 0.558% | | extracted core | lossless |
| counting: frame count at 2 nA | at most 1 count | 0.195 | 0.667 | 0.420 | | extracted core | lossless |
| frame_counts: worst of the 0.5, 2 and 5 nA records, frames with packets | at most 1 count | 0.458 (6, 22 and 65 counts against 5.87, 22.46 and 64.67) | | | | extracted core | frames |
| power: both rails over the 5 nA frame | at most 1.5 uW (target 1.45) | 1.373 uW | | | | extracted core | frames |
| dark_residual, 1 ms after hold, at 0.5 / 4 nA | at most 120 pA (stretch 40) | 1.03 / 8.71 pA | 0.09 / 8.10 pA | 1.39 / 11.99 pA | 8.06 to 10.78 pA at 4 nA | extracted core | darkres |
| dark_calibration: residual plus 3 sigma of frozen noise, at 0.5 / 4 nA | at most 120 pA (target 85, stretch 40) | 9.80 / 72.90 pA | 9.28 / 72.45 pA | 10.09 / 75.90 pA | 71.93 to 74.93 pA at 4 nA | extracted core | darkres |
| frozen noise, rms, at 0.5 / 4 nA (.noise estimate) | | 2.92 / 21.40 pA | 3.06 / 21.45 pA | 2.90 / 21.31 pA | 20.73 to 21.38 pA | extracted core | darkres |
| startup at 0.5 / 4 nA | at most 200 us | 167.25 us | 167.25 us | 167.25 us | | extracted core | startup |
| net input current in acquisition at 0.5 / 4 nA | | 1.2 / 7.6 pA | 0.2 / 6.3 pA | 1.5 / 9.4 pA | | extracted core | startup |
| ctia_phase_margin, Creset off IN | at least 55 deg | 69.5 deg | 68.7 deg | 71.1 deg | | schematic, extracted wire loads | ctia_loop |
| write_loop_phase_margin at 0.5 / 4 nA | at least 45 deg | 79.3 / 58.2 deg | 79.3 / 59.2 deg | 79.2 / 57.3 deg | | schematic, extracted wire loads | write_loop |
| event_pulse, shortest / longest (overload) | 250 to 800 ns | 444 / 471 ns | 554 / 585 ns | 423 / 448 ns | | schematic, estimated and extracted wire loads | event_path |
| event_recovery: recovery less the comparator's fall delay | at least 0 ns | 530 ns | 609 ns | 477 ns | | schematic, estimated and extracted wire loads | event_path |
| event_nonoverlap: gap between PHI_D and PHI_A at 0.3 V | at least 2 ns | 15.08 ns | 26.73 ns | 9.29 ns | 13.61 to 17.25 ns | schematic, estimated and extracted wire loads | event_path |
| event_charge: supply charge of comparator and monostable per event at 5 nA | at most 0.15 pC (tt) | 0.134 pC | 0.108 pC | 0.290 pC | 0.133 to 0.136 pC | schematic, estimated and extracted wire loads | event_path |
| event_packet_mismatch: charge per event, slope 2 to 5 nA against 0.5 to 2 nA | at most 1% | 0.44% | 0.42% | 0.48% | 0.41 to 0.55% | schematic, estimated and extracted wire loads | event_path |
| core_residual, core alone, at 0.5 / 4 nA | at most 120 pA | 0.75 / 5.62 pA | 0.41 / 9.81 pA | 0.47 / 5.25 pA | | extracted core | core_write (signoff/core.toml) |
| channel_residual, channel alone, at 0.5 / 4 nA | at most 120 pA | 1.30 / 9.64 pA | 0.48 / 8.25 pA | 1.61 / 11.82 pA | | extracted channel | channel_write (signoff/channel.toml) |

The charge per event is the channel's own, about 14.6 to 17.6 fC by corner (Creset, VTH - VREF and the switches' injection); its error against 15 fC does not bind before trim, and the rows judge its constancy and the counts against it. The frozen-noise figure is a .noise estimate at the end of the write (ngspice devices are silent in transient), with the detector's shot noise 2qI injected; it is not a simulated noise record. The stretch and target rows are printed and gate nothing. The dark calibration meets its 85 pA target at every corner and over mismatch, and misses the 40 pA stretch, which the noise sets. The lossless slope error misses its 0.45% target by 0.07 to 0.11%, and the model's integral nonlinearity misses 1 count at tt and ss_cold (Open items).

Two changes of this revision set these figures. The event path was revised for layout (design note "Event path: comparator output and monostable"). Each timer now ramps a MIM capacitor of its own, its detectors are two thick-oxide stages with no feedback, the gates that read them are thick-oxide too, and the comparator and monostable run from the channel's own rails VDDE and VSSE. Over the 20 fixed-seed samples of `make mismatch` at tt the pulse spreads 7.2% rms (mean 449 ns), and 4.5 sigma below the lowest pulse over the crossings (379 ns at fs, 1.08 V, 70 C) is 256 ns against at least 250, and 4.5 sigma above the highest overload pulse (585 ns at ss_cold) is 769 ns against at most 800 (doc/mismatch.md). The charge per event at 5 nA went from 0.072 to 0.134 pC at tt, mostly for the estimated wire and the ramps (design note "Charge per event with drawn ramps and estimated wire"), and COMP now moves 1.7 mV beyond a rail at a fire, where the gate it drove kicked it 0.2 V above VDD before. The core was redrawn compact, with its capacitors over its devices, which added about 9 fF to IN and 7 fF to OUT. With the drawn channel's loads on the loop benches the CTIA's margin rose by about 4 deg, and the larger load on OUT raised IN's sag from 135 to 142 uV per nA at tt, which moves the lossless error from 0.46 to 0.52%. The frames record's count error rose from 0.06 to 0.46 count (6, 22 and 65 counts against 5.87, 22.46 and 64.67); which of the two changes moved it was not split.

### Charge arriving during a dump

The event_arrival bench drops single charges of 1.35 and 15 fC, each delivered in 35 ns, into single dumps at 2 nA and reads the change of that dump's packet from the charge balance between the crossings around it. It shares the event_path bench's channel (benches/event_channel.inc) and runs as a bench of its own, because the event_path deck runs ten times in CI (corners, mismatch samples, faults) and the single charges would double its length. A charge that lands 140 ns or more before the bottom plate leaves IN moves the packet by less than 0.03 fC, and one that lands as the plate leaves adds about a quarter of itself at tt (+0.31 fC for 1.35 fC, +3.5 fC for 15 fC). The datasheet gives the whole table. These figures are from `make arrival` on commit ac514fc on 2026-12-21 (run F of the previous revision), with the event path before its revision and the first core; it was not rerun on the revised event path.

### Model and logic

The model bench runs at every corner. It simulates the blocks through the corner's netlist (event_path for the comparator's and monostable's timing, model_packet for the drawn core's packet, its growth with current, Cint, IN's sag and the copier's share of a dump, core_write for the residual a calibration leaves, darkres_noise and model_noise for the .noise estimates), writes the model's parameters, runs the model in Icarus with the unchanged controller, and runs the transistor record it is held to: the whole channel with the extracted core, calibrated at 1 nA of dark current, then 2 nA of signal from 170 to 256 us. Both mean periods are taken from the second event on. The model runs with its random terms off there, because ngspice's transient has no noise. The logic bench and the reset test run the model with the controller around it, and the flow takes the controller through the kit's stock OpenROAD flow (CORNERS slow and fast, 5% derate in the SDC) by scripts/flow.tcl, which stops before the flow's `make lvs`, since that fails as installed.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| model_agreement: mean event period at 2 nA, model against transistors | at most 2% | 0.255% (8.0374 against 8.0579 us) | 0.146% (8.8029 against 8.8157 us) | 0.012% (7.2945 against 7.2937 us) | model; transistors with the extracted core | model |
| inl (stretch): integral nonlinearity over 1000 counts, Poisson packets | at most 1 count | 1.144 counts | 1.055 counts | 0.788 counts | model | model |
| logic_bench: failures of the self-checking bench around the model | 0 | 0 failures of 70907 checks in both benches | | | model and controller RTL | logic |
| logic_reset: outputs unknown after power-up and a mid-frame reset | 0 | 0 | | | model and controller RTL | logic |
| logic_setup: worst setup slack, slow and fast, 5% derate | at least 0 ns | 78.65 ns (slow) | | | routed controller | flow |
| logic_hold: worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.124 ns (fast) | | | routed controller | flow |
| logic_routing: violations after detailed routing | 0 | 0 | | | routed controller | flow |

The model's parameters at each corner, from run J: a packet of 16.07, 17.58 and 14.58 fC at zero current (tt, ss_cold, ff_hot), growing by 0.0172, 0.0189 and 0.0154 fC per nA; Cint 105.4, 115.4 and 95.7 fF; IN's sag 142.2, 147.1 and 142.5 uV per nA; the comparator's rise delay at 2 nA 263, 315 and 165 ns; the dump pulse 444, 554 and 423 ns. The integral nonlinearity moves by tenths of a count with small changes of these timings, because a frame's count is an integer and the charge left on Cint at its edges moves with them. The routed controller has 234 cells on 14005 um2 of core. In run J every planted fault was caught.

`make curve` runs the model bench at tt and copies its curve (doc/curve.csv, generated, naming its run) and parameters (doc/model_params_tt.txt). The committed curve and parameters are those of run J's model bench at tt, copied from its run folder as `make curve` copies them. The curve is the model with its noise on, calibrated at 1 nA of dark current, in 30 logarithmic steps from 10 pA to 5 nA, one 3 ms frame each, with Poisson packets of 3.4 to 8.4 ke-. The integral nonlinearity is the largest deviation from the least-squares line of counts against the deposited charge, over the frames up to 1000 counts, with the change of the charge held on Cint across each frame credited to its count.

Beyond the configurations' own corners, `make corners` runs each block's shortest bench at the crossings of the ranges (ss, ff, sf and fs at 1.08 V and 0 or 70 C, and the passives against the transistors) and writes doc/crossings.md; `make mismatch` runs 20 fixed-seed samples at tt of the event_path bench and of the core's dark write at 4 nA (sweeps/core_mismatch.toml), writes doc/mismatch.md with the mean and sigma of each event-path timing over the samples and its 4.5-sigma bound against the extreme nominal over the crossings, and fails when a bound misses its row. Both files are generated, name their run, are committed as they came out, and keep failures; either target fails when a run gives no figure or misses a row, and `tclsh scripts/sweep.tcl corners|mismatch -j N BENCH` reruns one bench's section and carries the others over. The event path's sections are those of the revised event path (see the runs above): at the crossings every row was met, with the pulse from 379 ns (fs, 1.08 V, 70 C) to 554 ns and the overload pulse up to 585 ns, and all 20 mismatch samples ran and met their rows, so the stop of sample 6 is gone. The core's sections are of commit c510dcc, before the core was redrawn: there its residual at 4 nA ranged from 4.6 to 16.3 pA over the samples and peaked at 9.8 pA over the crossings.

### Run cost

Analysis seconds from ngspice's rusage at the end of each deck, one thread each, in run J (eight cores shared by the benches that signoff starts together):

| Bench | tt | ss_cold | ff_hot | Runs |
|---|---|---|---|---|
| frames, 0.5 / 2 / 5 nA records, side by side | 241 / 586 / 1274 | | | 3 |
| lossless | 1078 | 1023 | 1145 | 3 |
| darkres (transient and .noise), 0.5 / 4 nA | 236 / 261 | 241 / 243 | 249 / 256 | 6, and 4 mismatch samples of 189 to 207 |
| startup, 0.5 / 4 nA | 52 / 49 | 57 / 55 | 51 / 46 | 6 |
| event_path | 110 | 92 | 112 | 3, and 4 mismatch samples of 98 to 117 |
| model (six decks) | 443 | 412 | 457 | 3 |
| ctia_loop; write_loop | 4; 2 to 3 | 5; 2 to 3 | 2; 2 to 3 | 9 |
| core_write; channel_write (signoff/core.toml, signoff/channel.toml), over the six points each | 9 to 15; 28 to 40 | | | 12 |

Run J took 41 minutes of wall time on 8 cores, the planted faults of the channel's benches 696 s of it; its total CPU time was not measured. The frames record (35 CPU minutes, the 5 nA record 21 of them) sets the floor, and the 30 minutes that the specification aims at are missed (signoff/pending, frames_cpu).

## Use

    make typ        # whole channel at tt: three records side by side, each with power-up, calibration and one 200 us frame at 0.5, 2 or 5 nA
    make corners    # crossings of the ranges, each block's shortest bench; writes doc/crossings.md
    make mismatch   # 20 fixed-seed mismatch samples of event_path and core_write; writes doc/mismatch.md
    make layout     # draw every cell and the channel in Magic, write build/layout/*.gds, doc/channel_layout.png and doc/core_layout.png
    make core       # make layout, then the sign-off of the core (signoff/core.toml) and of the channel (signoff/channel.toml)
    make coupling   # after make core: the extraction's coupling of the switching lines to IN, OUT, N and G; writes doc/coupling.md
    make curve      # model bench at tt, then the model's counting curve; writes doc/curve.csv
    make logic      # logic bench and reset test around the model, then the controller's OpenROAD flow
    make datasheet  # plots of doc/datasheet.md from the last signoff run and doc/curve.csv
    make plots      # the same plots drawn into build/datasheet/plots, leaving doc/ alone
    make packets    # rewrite the frames records' packet files in tests/cases

`make typ`, `make corners`, `make mismatch` and `make curve` build the core's GDS first when it is missing, since the channel's benches simulate its extraction. `make typ` runs the frames bench, which starts the three records as separate single-threaded ngspice runs, each in its own folder under the bench's run folder, and prints the count of each frame, the count expected from its packets' charge, the charge per event, the power of each record and the CPU and wall seconds of each. `make datasheet` refreshes doc/datasheet/figures.csv from build/signoff/chargecount when a signoff run has left it there, and otherwise draws from the committed file. `make core` runs the sign-off of the core and of the channel: Magic build of every cell, DRC, LVS, capacitance extraction, the extracted core_write and channel_write benches at every corner, and each configuration's planted layout fault.

The project needs ngspice 45, Icarus Verilog 13, Magic, KLayout, OpenROAD with the kit's stock flow under FLOW_HOME, gnuplot (Debian's gnuplot-nox), the IHP SG13G2 kit under PDK_ROOT, Tcl 8.6 with tcllib, and the sign-off command `signoff`. signoff judges the benches against the specification's rows, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every unmet row with its reason and best figure.

## Testing

    make test       # what CI runs: unit tests, make core, signoff on the channel's benches, then the datasheet's plots and the coupling report into build/

`make test` stops at the first signoff run that does not end in a pass or an open verdict, and runs the sign-off of the core and of the channel once, as part of `make core`. It draws the datasheet's plots into build/datasheet/plots from the channel's run, so a missing gnuplot fails it, and leaves the committed plots in doc/datasheet as they are. `bash .ci/run` installs what it needs, gnuplot-nox among it, checks for the tools the machine provides and runs `make test` with an empty HOME, and prints signoff/pending at the end.

## Open items

signoff/pending lists, with their reasons:

- the frames bench's run cost, 35 CPU minutes in run J against the plan's 8, which held CI at 41 minutes against the 30 that the specification aims at. The revised event path makes about 36 node transitions a dump against 46, but a dump still costs about 800 accepted solver points in the event_path bench, because the points follow the separate moments at which something crosses, and a dump needs each of them (design note "Run cost of the event path in the channel");
- the stretch row dark_calibration_stretch (40 pA), missed at 4 nA at every corner, since 3 sigma of the frozen noise alone is about 64 pA; the 85 pA target is met;
- the stretch row inl (1 count), missed by the model at tt and ss_cold, and the lossless target of 0.45%, missed at every corner. Both come from the packet's growth of about 0.1% per nA of input current. A sag of 120 uV per nA needs about 12% more Gm than the 1.45 uW power target leaves, or less load on OUT; the compact core added about 7 fF to OUT instead (three attempts in design note "Split of IN's sag, and the recycling input stage");
- the channel as the leaf of the channel benches (channel_leaf) and the event path's drawn loads (ramp_wiring): the channel is drawn and signed off on its own, but the event path must first be re-centred on its drawn ramps and made to carry its phase lines' 46 fF within the 0.15 pC charge row, so review findings W2 and W3 stay open on the extraction.

Known and not mended here:

- At ff_hot the event path's charge per event is 0.290 pC against 0.134 at tt, and its idle current 66 nA against 48 nA; the monostable averages 36 nA at 5 nA and tt against the 20 nA of the plan's budget. Power is specified at tt only (design note "Charge per event with drawn ramps and estimated wire").
- Every current of the channel comes through the bias block's reference diode (one 1 x 2 um unit), whose offset alone moves each line by about 7%, which is most of the timers' 7.2% rms spread over mismatch. A larger diode moves VBN and with it the CTIA's currents, so it was left as it is; the 4.5-sigma bounds of the pulse are met with 6 ns and 31 ns of room (design note "Event path: comparator output and monostable").
- The model's packet is characterised with full dump phases, so it does not follow a dump that ends before the CTIA has taken the packet, nor a charge that lands in the last 100 ns of a dump. The event_pulse row keeps the pulse above 250 ns, and the planted pulse fault relies on exactly this difference.
- The model leaves out the noise below 1 kHz, a slow drift common to the packets of a frame.
- The frozen-noise estimate integrates the gate's noise from 1 Hz, so the recycling mirrors' flicker noise below 1 kHz (about 100 uV of the 200 uV on G at ff_hot) is counted as frozen, which is the cautious reading.
- The recovery ramp's capacitor is the smallest MIM that takes a TopVia1 (1.2 um), so its drawn wiring (4.97 fF, mostly the kit's contact bars along three long gates) sets more of its time than the capacitor does.
