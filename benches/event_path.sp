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
* 0.5, 2 and 5 nA, each for three events or more, and an overload
IIN in 0 PWL(0 0.5n 4u 0.5n 4.1u 2n 10u 2n 10.1u 0.5n 95u 0.5n 95.1u 2n 123u 2n
+ 123.1u 5n 136u 5n 136.1u 50n 140u 50n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out) v(comp) v(phi_d) v(phi_a) v(event) v(vdd) i(vcomp) i(vone)
* Hold the step to 20 ns. A ramp or a slow comparator node then crosses its
* detector's threshold over several steps, instead of one step having to
* carry a whole chain of edges through Newton.
tran 20n 140u

* windows for the post-script
let supply = mean(v(vdd))
echo "supply $&supply" > steps.txt
echo "threshold 0.5" >> steps.txt
echo "idle 6e-6 12e-6" >> steps.txt
echo "step 10.1e-6 95e-6 0.5e-9" >> steps.txt
echo "step 95.1e-6 123e-6 2e-9" >> steps.txt
echo "step 123.1e-6 136e-6 5e-9" >> steps.txt
echo "overload 136.1e-6 140e-6 50e-9" >> steps.txt
let comparator_current = -i(vcomp)
let monostable_current = -i(vone)
wrdata event.dat v(in) v(out) v(comp) v(phi_d) v(phi_a) v(event) comparator_current monostable_current
rusage time
.endc

.end
