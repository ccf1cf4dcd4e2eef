* Charge noise of a packet and of the comparator's threshold

.include circuits/ctia.spice
.include circuits/resetnet.spice

* supplies and bias
VDD vdd 0 {vdd}
IB vdd ibias 100n
XB vdd 0 ibias vbp vbpc vbn vbnc vbc vbpe vbne bias

* references through their source impedance
VREFS vref_source 0 0.35
RREF vref_source vref 1k
VTHS vth_source 0 0.5
RTH vth_source vth 1k

* controls in a dump: auto-zero and clear open, Creset's bottom plate on IN
VAZ az_source 0 0
RAZ az_source az 1k
VAZB azb_source 0 {vdd}
RAZB azb_source azb 1k
VCLR clr_source 0 0
RCLR clr_source clr 1k
VCLRB clrb_source 0 {vdd}
RCLRB clrb_source clrb 1k
VPD phid_source 0 {vdd}
RPD phid_source phid 1k
VPA phia_source 0 0
RPA phia_source phia 1k

* CTIA in acquisition with the detector and the drawn channel's wire loads
XDUT vdd 0 in out vref az azb clr clrb n n vbp vbpc vbnc ctia
XRESET 0 in vref vth phid phia resetnet
XCMP vdd 0 out vth compout vbne vbpe 0 comparator
CDET in 0 200f
CWIN in 0 34f
CWOUT out 0 32f
CWN n 0 9f
IDET in 0 dc 0 ac 1

* An integrator has no DC operating point. These 1 TOhm paths give it one,
* as in auto-zero, and leave the noise alone above a few Hz.
RINREF in vref 1T
RNOUT n out 1T
.option gmin=1e-16

* A second comparator with both inputs at VTH, so that its first stage sits
* at its balance point, where the crossing's noise is decided
VTHB vthb_source 0 dc 0.5 ac 1
RTHB vthb_source vthb 1k
XBAL vdd 0 vthb vth balout vbne vbpe 0 comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* IN's noise while the packet is taken, 1 kHz to 1 GHz
noise v(in) IDET dec 20 1k 1g
setplot previous
let in_density = onoise_spectrum
wrdata in_noise.dat in_density

* the comparator's first stage referred to its input; the script integrates
* it only up to the comparator's own response, because above that the
* referred density grows as the stage's gain falls
noise v(xbal.first) VTHB dec 20 1k 1g
setplot previous
let threshold_density = inoise_spectrum
wrdata threshold_noise.dat threshold_density
rusage time
.endc

.end
