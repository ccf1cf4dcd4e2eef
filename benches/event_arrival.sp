* Single charges landing during a dump

.include benches/event_channel.inc

* detector current out of IN, 2 nA
IIN in 0 2n

* Single charges of 1.35 and 15 fC, each delivered in 35 ns, land 0, 200,
* 300 and 340 ns after PHI_D rises in one dump each, so the last ones end
* as the bottom plate leaves IN. Each case fires on the first dump after it
* is armed and arms the next one 2 us later, past the dump that a 15 fC
* charge sets off at once.
VARM arm_source 0 PWL(0 0 40u 0 40.001u {vdd})
aarm [%vd(arm_source 0) %vd(phi_d 0)] [arm1 phid_d] arrival_slicer
.model arrival_slicer adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p
.subckt arrival_case phid arm fired out
+ params: charge=1.35f delay=1p
alate phid late arrival_late
aearly phid early arrival_early
.model arrival_late d_buffer rise_delay={delay} fall_delay={delay}
.model arrival_early d_inverter rise_delay={delay+35n} fall_delay={delay+35n}
aenable arm late null null enabled null arrival_flop
aend [late early] window_b arrival_nand
afired enabled window_b null null fired null arrival_flop
afiredb fired fired_b arrival_not
apulse [late early enabled fired_b] pulse arrival_and
adrive [pulse] [%vd(level 0)] arrival_level
.model arrival_level dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
Bcharge out 0 I={charge/35n}*v(level)
.ends arrival_case
.model arrival_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0
+ rise_delay=1p fall_delay=1p
.model arrival_nand d_nand rise_delay=1p fall_delay=1p
.model arrival_and d_and rise_delay=1p fall_delay=1p
.model arrival_not d_inverter rise_delay=1p fall_delay=1p
.model arrival_next d_buffer rise_delay=2u fall_delay=2u
XA1 phid_d arm1 fired1 inject arrival_case charge=1.35f delay=1p
aA2 fired1 arm2 arrival_next
XA2 phid_d arm2 fired2 inject arrival_case charge=1.35f delay=200n
aA3 fired2 arm3 arrival_next
XA3 phid_d arm3 fired3 inject arrival_case charge=1.35f delay=300n
aA4 fired3 arm4 arrival_next
XA4 phid_d arm4 fired4 inject arrival_case charge=1.35f delay=340n
aA5 fired4 arm5 arrival_next
XA5 phid_d arm5 fired5 inject arrival_case charge=15f delay=1p
aA6 fired5 arm6 arrival_next
XA6 phid_d arm6 fired6 inject arrival_case charge=15f delay=200n
aA7 fired6 arm7 arrival_next
XA7 phid_d arm7 fired7 inject arrival_case charge=15f delay=300n
aA8 fired7 arm8 arrival_next
XA8 phid_d arm8 fired8 inject arrival_case charge=15f delay=340n
* the charges leave IN through a 0 V probe
VINJECT inject in 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(phi_d) v(vdd) i(vinject)
* same step ceiling as event_path
tran 20n 130u

* windows for the post-script: reference dumps, arming of the first case,
* end of the record and the detector current
let supply = mean(v(vdd))
echo "supply $&supply" > steps.txt
echo "arrival 5e-6 40e-6 130e-6 2e-9" >> steps.txt
let injected_current = -i(vinject)
wrdata arrival.dat v(phi_d) injected_current
rusage time
.endc

.end
