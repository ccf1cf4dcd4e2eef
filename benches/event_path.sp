* Event path around the CTIA

.include circuits/ctia.spice
.include circuits/resetnet.spice

* supplies: the comparator and the monostable each have their own source
VDD vdd 0 {vdd}
VCOMP vcomp 0 {vdd}
VONE vone 0 {vdd}

* bias
IBIAS vdd ibias 100n
XBIAS vdd 0 ibias vbp vbpc vbn vbnc vbc vbpe vbne bias

* references through 1 kOhm
VREFS vref_source 0 0.35
RREF vref_source vref 1k
VTHS vth_source 0 0.5
RTH vth_source vth 1k

* auto-zero for the first 4 us, clear off
VAZS az_source 0 PWL(0 {vdd} 4u {vdd} 4.002u 0)
RAZ az_source az 1k
VAZBS azb_source 0 PWL(0 0 4u 0 4.002u {vdd})
RAZB azb_source azb 1k
VCLRS clr_source 0 0
RCLR clr_source clr 1k
VCLRBS clrb_source 0 {vdd}
RCLRB clrb_source clrb 1k

* dumps enabled at 5 us
VENS en_source 0 PWL(0 0 5u 0 5.002u {vdd})
REN en_source dump_en 1k

* channel
XCTIA vdd 0 in out vref az azb clr clrb n n vbp vbpc vbnc ctia
XRESET 0 in vref vth phi_d phi_a resetnet
XCOMP vcomp 0 out vth comp vbne vbpe comparator
XONE vone 0 comp dump_en phi_d phi_a event vbne vbpe monostable

* loads: detector, the dark memory's open switches on OUT (estimated), and
* the logic's receiver of EVENT on its own rail
CDET in 0 200f
CHV out 0 5f
XLOAD event_buffered event vdd 0 sg13g2_buf_1

* detector current out of IN: 2 nA for 6 us brings OUT near VTH, then
* 0.5, 2 and 5 nA, each for three events or more, 2 nA for the single
* charges below, and an overload
IIN in 0 PWL(0 0.5n 4u 0.5n 4.1u 2n 10u 2n 10.1u 0.5n 95u 0.5n 95.1u 2n 123u 2n
+ 123.1u 5n 136u 5n 136.1u 2n 250u 2n 250.1u 50n 254u 50n)

* Single charges of 1.35 and 15 fC, each delivered in 35 ns, land 0, 200,
* 300 and 340 ns after PHI_D rises in one dump each, so the last ones end
* as the bottom plate leaves IN. Each case fires on the first dump after it
* is armed and arms the next one 2 us later, past the dump that a 15 fC
* charge sets off at once.
VARM arm_source 0 PWL(0 0 158u 0 158.001u {vdd})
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
save v(in) v(out) v(comp) v(phi_d) v(phi_a) v(event) v(vdd) i(vcomp) i(vone) i(vinject)
* Hold the step to 20 ns. A ramp or a slow comparator node then crosses its
* detector's threshold over several steps, instead of one step having to
* carry a whole chain of edges through Newton.
tran 20n 254u

* windows for the post-script
let supply = mean(v(vdd))
echo "supply $&supply" > steps.txt
echo "threshold 0.5" >> steps.txt
echo "idle 6e-6 12e-6" >> steps.txt
echo "step 10.1e-6 95e-6 0.5e-9" >> steps.txt
echo "step 95.1e-6 123e-6 2e-9" >> steps.txt
echo "step 123.1e-6 136e-6 5e-9" >> steps.txt
echo "arrival 136.1e-6 158e-6 250e-6 2e-9" >> steps.txt
echo "overload 250.1e-6 254e-6 50e-9" >> steps.txt
let comparator_current = -i(vcomp)
let monostable_current = -i(vone)
let injected_current = -i(vinject)
wrdata event.dat v(in) v(out) v(comp) v(phi_d) v(phi_a) v(event) comparator_current monostable_current injected_current
rusage time
.endc

.end
