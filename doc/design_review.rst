Design review
=============

The channel's plan was reviewed before any circuit was drawn, by readers who had no part in it and were given only the specification and the plan. They worked concrete cases through it and reported only faults they could show. The table keeps each finding, its fix and the project's own run or test that covers it. A second reading of the plan added the cases S1 to S3, and a reading of the revision after the first cut added V1 to V4.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An auto-zero at every frame edge discards the charge left on Cint and sends 10 fC at 5 nA into VREF, so a 200 us frame at 5 nA counts 65 against 66.7.
     - serious
     - No auto-zero at frame edges. SYNC only moves the count, and the charge left on Cint is counted in the next frame. Auto-zero happens only in the calibration sequence.
     - frames bench (frame_counts at tt), lossless bench (counting), controller testbench (rtl.test)
   * - R2
     - IN sits below VREF by I(1 + C_L/Cint)/gm while the input ramps, so the packet grows with the input current. With gm of 4.1 uS at ff_hot the slope error is 1.03 to 1.11%.
     - serious
     - Input pair tail of 460 nA (gm at least 6 uS at 70 C), C_AZ at least 20 times the capacitance at N, OUT load at most 15 fF.
     - lossless bench, charge per event printed at 0.5, 2 and 5 nA
   * - R3
     - A precharge of G above its final value traps charge behind a saturated OTA, or stores the copier's current through the IN switch as offset.
     - serious
     - No precharge. The write switch closes in the last 5 us of the reset auto-zero, which sets G to VREF with the copier off, and the write climbs from below in 130 us.
     - startup and darkres benches at 0.5 nA
   * - R4
     - The copier budget at n UT = 33 mV gives 142 pA at 4 nA and 0 C, and the source term (IN moving by the OUT change over the OTA gain) was missing.
     - serious
     - Gate error at most 0.6 mV, source error at most 0.1 mV (OTA gain at least 72 dB), Chold 1 pF.
     - darkres bench at both dark currents and over mismatch
   * - R5
     - The copier's drain at VDD tunnels into its gate through the thin overlap oxide and over-compensates 4 nA by about 350 pA.
     - serious
     - An NMOS cascode holds the copier's drain near G.
     - darkres bench, and the copier note in doc/notes
   * - R6
     - An event edge whose synchronised copy lands in the frame-edge cycle is cleared with the old count.
     - moderate
     - That event is counted in the new frame.
     - controller testbench, events in each of the three cycles around the frame edge
   * - R7
     - The CPU estimate left out the planted faults.
     - moderate
     - The estimate includes them, and faults are aimed at short benches.
     - CI wall time in the README
   * - S1
     - Noise sampled into the dark memory is missing from the dark-residual budget. The write switch freezes the noise on G, and C_AZ is sampled twice. ngspice devices are silent in transient, so a transient residual cannot show it.
     - serious
     - C_AZ is sampled once per calibration. At hold a T switch across Cint (CLR) empties Cint while C_AZ keeps its charge, so IN returns to its level of the write and the offset sample cancels. A 254 fF loop capacitor joins the write loop 110 us into the write and leaves 1 us after hold, which narrows the band of noise that G freezes. The detector's shot noise (2qI) is injected into the .noise estimate.
     - darkres bench: the dark_calibration row (residual plus 3 sigma of the .noise estimate, at most 120 pA) at every corner and both dark currents; controller testbench for CLR and SLOW
   * - S2
     - Rows that the specification binds on the extracted core (lossless reset, dark residual) were judged on the schematic only. A coupling of 1 fF from OUT to G moves G by 0.33 mV at hold, about 46 pA at 0 C.
     - serious
     - The core is drawn in one Magic script and extracted. The first drawing gave 0.98 fF from OUT to N and 0.19 fF from OUT to G, which read 75.5 pA at ss_cold. N and G are now shielded and the extracted couplings are 0 and 0.031 fF.
     - core configuration (drc, lvs, core_residual at every corner); lossless, counting, dark_residual and dark_calibration run the extracted core inside the transistor channel
   * - S3
     - A SYNC pulse several clocks wide, read as a level at each clock, moves the restarted count to COUNT on the second clock and the frame is lost.
     - moderate
     - The frame boundary is the rising edge of SYNC, synchronised by two flip-flops and detected once. SYNC must stay high and low for at least two clock periods.
     - controller testbench with SYNC pulses of 200 ns high and 200 ns low at two clock phases, 300 ns and 1 us (rtl.test); the frames and lossless benches drive 300 ns SYNC pulses
   * - V1
     - A Schmitt trigger of minimum devices conducts 10 to 25 uA while a slow ramp crosses it, about 1.8 pC an event, which costs 0.7 uW at 5 nA.
     - serious
     - The monostable has no Schmitt trigger and no latch. Each of its three timers ramps a small node from a bias unit into a chain of three thick-oxide inverters, which meet in weak inversion and draw at most about 50 nA while crossing at tt. The comparator's output stage is the same chain.
     - event_path bench: event_charge row (supply charge per event at 5 nA); power row of the frames bench
   * - V2
     - Halving the copier's gm/I needs a 39 um gate, whose tunnelling droop and write level fail.
     - moderate
     - Not taken. The gate noise is lowered by the loop capacitor instead.
     - darkres bench (dark_calibration), startup bench at 0.5 nA
   * - V3
     - The gate-noise table left out the detector's shot noise, so a fix sized from it would land above its target.
     - moderate
     - The .noise estimate injects 2qI of the dark current into IN through a noiseless mirror of a resistor's thermal noise, and the loop capacitor was sized with it in.
     - darkres bench (noise_rms_pa and dark_calibration)
   * - V4
     - The run cost of the revision did not add up.
     - moderate
     - Each deck prints its CPU seconds from ngspice's rusage, and the README gives them with CI's wall time.
     - the README's run table and the CI log

Review of the model, logic bench and flow
-----------------------------------------

The plan for the real-number model, its block benches, the logic benches, the controller's flow and their planted faults was read by a reviewer who had no part in it, with the specification, the architecture and the files. The reviewer worked the cases with the block benches' records, the model in Icarus and a monostable deck at three corners.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The circuit fault's entry named a patch that was not in the tree, so the fault could not be applied and CI would fail.
     - serious
     - The entry names the patch that exists, tests/faults/pulse_unit_from_vdd.patch.
     - the fault check of signoff/chargecount.toml
   * - M2
     - IN sags by 184 uV per nA of CTIA current at ss_cold, and the copier's source follows it at 1/UT, so a 1 nA copier adds 7.8 pA per nA of signal. The model left this out and its period at 2 nA came out 0.78 to 0.86% short at every corner, using most of the row's 2% before any other error. The copier's share of a dump was scaled by n UT where the source acts at 1/UT, about 19% low at ss_cold.
     - moderate
     - The model bench reads IN's sag from the packet bench's levels before each dump and the model divides every input current by 1 + I_copy·sag/UT. The dump's share uses UT at the corner's temperature.
     - model bench, model_agreement at every corner; model test of the sag (model-2a)
   * - M3
     - The first circuit fault (the pulse timer's detector left at default size) shortened the pulse only to 145 to 231 ns, which moved the packet by 0.6 to 5% and was caught by model_agreement at one corner at most.
     - moderate
     - The fault is now the pulse timer's last series unit taking its source from VDD, a copied line. The pulse ends long before the CTIA has taken the packet at every corner.
     - the fault check on model_agreement (run C: 22.5 to 24.8% at the three corners)
   * - M4
     - A frame's count moves by up to one count with the charge left on Cint at its two edges. With no packet growth at all the INL read 0.71 to 0.86 counts, so the figure measured quantisation more than nonlinearity.
     - minor
     - The curve credits each frame with the change of the charge held on Cint across it, read at the clock edge before each SYNC, where the controller splits the events between frames.
     - model test of the credit (model-13a); the inl row
   * - M5
     - At ff_hot the copier of the packet bench, meant to be off, still sources 0.53 nA into IN. The packets then already lack that share of the copier's part of a dump, which the model counted again, and the packet fit sat 0.53 nA off in current.
     - minor
     - The leak is read from the packet bench's ramps, the packets are fitted against the CTIA's current less the leak, and the leak's share of each dump is added back.
     - model bench at ff_hot
   * - M6
     - The packet's noise estimate integrates IN's noise from 1 kHz. Below that the 1/f noise is a slow drift common to the packets of a frame, which a per-packet draw does not represent.
     - minor
     - Not modelled. The datasheet says that the noise below 1 kHz is left out.
     - datasheet, noise section


Review of the revision after sign-off
-------------------------------------

The revision that widens the margins (more capacitance in the dark memory, a recycling input stage, the frames record split three ways) and draws the whole channel was read by a reviewer who had no part in it, with the specification, the plan, the circuits as built, the README's results and the design notes. W5 is a later finding on the datasheet. W2 and W3 bear on the drawn event path. Its circuit is revised and every block is drawn, but the channel benches do not yet simulate the channel's extraction, so both stay partly open.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - G follows OUT through the closed write switch, so the OTA's noise reaches G over the OTA's own band and freezes about γ′·(1 + C_IN/C_loop)·kT/C_OUT, and Gm cancels. A recycling stage raises γ′, and at K = 2 the dark calibration at ff_hot and 4 nA would rise from 100.6 to about 115 pA against 120.
     - serious
     - The frozen noise is lowered by capacitance: Chold 2 pF and a 0.5 pF loop capacitor (five 100 fF units). The recycling stage's extra Gm lifts the write loop's second pole. The darkres .noise bench then showed the stage's rise (17.9 to 23.1 pA rms at ff_hot and 4 nA with Chold at 2 pF, 100 uV of it the mirrors' flicker noise on G), which left 85.5 pA at ff_hot, so Chold went to 3 pF (21.3 pA rms, 75.9 pA).
     - darkres bench: dark_calibration and the stretch row dark_calibration_target (at most 85 pA) at every corner and both dark currents, and over mismatch; write_loop_phase_margin
   * - W2
     - A drawn ramp capacitor is emptied and recharged at each event, about 5.5 fC per event for each femtofarad added to all three ramps, so 20 fF per ramp passes the 0.15 pC event_charge row.
     - serious
     - Each timer ramps its own cap_cmim (6.3 fF on the pulse ramp, 2.2 fF on the recovery ramp, which also times the phase wait), the pulse is set by twelve current units in three strings, and the recovery sink is four units (400 nA). The drawn ramps carry 3.92 and 4.97 fF of wiring, so the pulse ramp is about 10 fF and the recovery ramp about 7 fF.
     - event_path at every corner (event_charge 0.134 pC at tt with estimated wire) and `make mismatch` (20 samples, with the 4.5-sigma bounds of the pulse in doc/mismatch.md). Open on the extraction: with the drawn loads the charge per event reads 0.206 pC (signoff/pending, ramp_wiring; design note "Drawn loads on the event path")
   * - W3
     - Extraction adds junction areas and wire to every inner net of the event path, which has already stopped mismatch samples. The event path's charge is measured from its own sources, which a channel cell with one VDD pin would not have.
     - serious
     - Each detector is two thick-oxide stages with no keeper, so each crossing makes one edge (about 36 node transitions a dump against 46), and a minimum inverter drives COMP. The comparator and monostable run from VDDE and VSSE, with every NMOS bulk on the substrate, which the channel taps with VSS. All 20 mismatch samples run with estimated wire on every inner net and junction areas on every device. The coupling of the phase lines, EVENT and the controls to IN, OUT, N and G is reported from the channel's extraction.
     - `make mismatch` (doc/mismatch.md), event_path (comp_excursion_mv, 1.7 mV at tt, and the charge from VDDE), signoff/channel.toml (DRC, LVS, channel_residual) and `make coupling` (doc/coupling.md). Open: event_path on the extracted channel, whose loads stop the tt run at 99.7 us (signoff/pending, channel_leaf and ramp_wiring)
   * - W4
     - The margin targets did not add up, and the measured sag of IN (210 uV per nA at ff_hot) is 1.5 times I/gm of the pair, so OUT's load or a Gm loss in the fold was larger than budgeted.
     - moderate
     - The sag was split first: the thick-oxide pair's own gm, a fold loss of 11 to 18% from 60 nA cascodes, and about 23 fF on OUT (design note "Split of IN's sag, and the recycling input stage"). The recycling folded cascode at K = 2 raises Gm 1.53 to 1.58 times for 180 nA. The targets are the INL stretch, lossless at most 0.45%, dark calibration at most 85 pA and power at most 1.45 uW.
     - lossless (the stretch row lossless_stretch), model (inl), frames (power), ctia_loop (ctia_phase_margin, with the planted fault recycling_mirror_long)
   * - W5
     - RST_N released while IBIAS still charges its pin's capacitance: the CTIA lags when AZ opens, C_AZ stores a wrong offset, and dark_residual fails at ss_cold.
     - serious
     - Datasheet: IBIAS settled before RST_N release.
     - datasheet; no bench loads IBIAS
