* Event path around the CTIA, for its benches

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

* loads: detector, the wire loads of the drawn core from its extraction
* with the dark memory's open switches on OUT, as in ctia_loop, and the
* logic's receiver of EVENT on its own rail
CDET in 0 200f
CWIN in 0 25f
CWOUT out 0 17f
CWN n 0 8f
XLOAD event_buffered event vdd 0 sg13g2_buf_1
