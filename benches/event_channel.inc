* Event path around the CTIA, for its benches

.include circuits/ctia.spice
.include circuits/resetnet.spice

* supplies: the channel's VDDE split in two, so that the comparator and the
* monostable each have their own source; VSSE is ground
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
XCOMP vcomp 0 out vth comp vbne vbpe 0 comparator
XONE vone 0 comp dump_en phi_d phi_a event vbne vbpe 0 monostable

* loads: detector, the wire loads of the drawn channel from its extraction
* with the dark memory's open switches on OUT, as in ctia_loop, and the
* logic's receiver of EVENT on its own rail
CDET in 0 200f
CWIN in 0 34f
CWOUT out 0 32f
CWN n 0 9f
XLOAD event_buffered event vdd 0 sg13g2_buf_1

* Estimated wire on every inner net of the comparator and the monostable,
* until the channel is drawn: 1 fF on a local net, 2 fF on a net across
* the monostable or between the two blocks, 0.5 fF on shared diffusion.
* The ports' own routes come with the channel's extraction.
* comparator
CE1 xcomp.tail 0 1f
CE2 xcomp.diode 0 1f
CE3 xcomp.first 0 1f
CE4 xcomp.second 0 1f
CE5 xcomp.third 0 1f
CE6 xcomp.third_b 0 1f
* monostable gates and detectors
CE7 xone.fire_b 0 1f
CE8 xone.fire 0 1f
CE9 xone.active 0 1f
CE10 xone.d_b 0 1f
CE11 xone.xpulse.done_b 0 1f
CE12 xone.xrecover.done_b 0 1f
CE13 xone.xrecover.waited_b 0 1f
* the recovery ramp
CE14 xone.xrecover.ramp 0 1f
* the pulse ramp, past three unit strings
CE15 xone.pulse_ramp 0 1.5f
* nets across the monostable or between the blocks
CE16 xone.busy 0 2f
CE17 xone.recovered 0 2f
CE18 xone.pulse_done 0 2f
CE19 xone.waited 0 2f
CE20 xone.wait_b 0 2f
CE21 comp 0 2f
* shared diffusion inside a gate or a stack of units
CE22 xone.xfire.mid1 0 0.5f
CE23 xone.xfire.mid2 0 0.5f
CE24 xone.xdgate.mid1 0 0.5f
CE25 xone.xdgate.mid2 0 0.5f
CE26 xone.xactive.mid 0 0.5f
CE27 xone.xa.mid 0 0.5f
CE28 xone.xbusy.midp 0 0.5f
CE29 xone.xbusy.midn 0 0.5f
CE30 xone.xrecover.mid 0 0.5f
CE31 xone.xrecover.sink 0 0.5f
CE32 xone.xpulse.mid11 0 0.5f
CE33 xone.xpulse.mid12 0 0.5f
CE34 xone.xpulse.mid13 0 0.5f
CE35 xone.xpulse.mid21 0 0.5f
CE36 xone.xpulse.mid22 0 0.5f
CE37 xone.xpulse.mid23 0 0.5f
CE38 xone.xpulse.mid31 0 0.5f
CE39 xone.xpulse.mid32 0 0.5f
CE40 xone.xpulse.mid33 0 0.5f
