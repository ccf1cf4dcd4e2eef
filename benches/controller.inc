* Frame controller in Icarus

.subckt controller VDD VSS RST_N SYNC EVENT AZ SAMPLE SLOW CLR DUMP_EN READY
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9

* Slice the inputs at half supply
* A single threshold leaves no unknown band, because a clock that passes
* through x gives Icarus two rising edges.
ain [%vd(RST_N VSS) %vd(SYNC VSS) %vd(EVENT_IN VSS)]
+ [rst_n_d sync_d event_d] slicer
.model slicer adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* 10 MHz clock in the event domain
* Only the logic sees the clock. Made here rather than by an analog source,
* it costs the solver one point an edge instead of about fifteen.
aclock clock_control clk_d clock
.model clock d_osc cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5
+ init_phase=180 rise_delay=100p fall_delay=100p
vclock_control clock_control VSS 0

* Run the RTL
* Pins follow the module's port order and a vector's bits go most
* significant first. The outputs leave 150 ns after the clock edge that
* makes them, more than the decks' largest step of 100 ns, because d_cosim
* cannot take back a step that the RTL has already run.
alogic [clk_d rst_n_d sync_d event_d]
+ [az_d sample_d slow_d clr_d dump_d ready_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ frame_logic
.model frame_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/chargecount_ctrl.vvp"] delay=150n

* Drive the analog side
adrive [az_d sample_d slow_d clr_d dump_d] [az_raw sample_raw slow_raw clr_raw dump_raw] driver
aread [ready_d c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d c8_d c9_d]
+ [%vd(READY VSS) %vd(C0 VSS) %vd(C1 VSS) %vd(C2 VSS) %vd(C3 VSS) %vd(C4 VSS)
+ %vd(C5 VSS) %vd(C6 VSS) %vd(C7 VSS) %vd(C8 VSS) %vd(C9 VSS)] driver
.model driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

* Buffer the controls in CMOS
* Size 1 cells are enough, because each control drives one input inverter.
xaz AZ az_raw VDD VSS sg13g2_buf_1
xsample SAMPLE sample_raw VDD VSS sg13g2_buf_1
xslow SLOW slow_raw VDD VSS sg13g2_buf_1
xclr CLR clr_raw VDD VSS sg13g2_buf_1
xdump DUMP_EN dump_raw VDD VSS sg13g2_buf_1

* Receive EVENT in a standard cell, its load in the chip
xevent EVENT_IN EVENT VDD VSS sg13g2_buf_1

.ends controller
