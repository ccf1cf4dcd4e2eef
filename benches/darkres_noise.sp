* Noise frozen in the dark memory

.include circuits/core.spice

.param idark=4n

* supply the core, references and bias
VDD vdd 0 {vdd}
VSW vsw 0 {vsw}
VREFS vref_s 0 DC 0.35 AC 1
RREF vref_s vref 1k
VTHS vth_s 0 0.50
RTH vth_s vth 1k
IBIAS vdd ibias 100n

* model the detector
CDET in 0 200f
IDARK in 0 {idark}

* Inject the detector's shot noise with a resistor's thermal noise, copied
* into IN by a noiseless current mirror so that IN sees no conductance.
* The control block sizes the resistor for 2qI at the corner's temperature.
VSHOT shot_sense 0 0
RSHOT shot_sense shot_top 10meg
VSHOTTOP shot_top 0 0
FSHOT in 0 VSHOT 1

* hold the controls at the end of the write, the loop capacitor on IN
VAZ az 0 0
VAZB azb 0 {vdd}
VCLR clr 0 0
VCLRB clrb 0 {vdd}
VSAMPLE sample 0 {vdd}
VSAMPLEB sampleb 0 0
VSLOW slowsw 0 {vdd}
VSLOWB slowswb 0 0
VPHID phid 0 0
VPHIA phia 0 {vdd}

* place the bias, the core and the comparator that loads OUT
XBIAS vdd 0 ibias vbp vbpc vbn vbnc vbc vbpe vbne bias
XCORE vdd 0 vsw in out vref vth az azb clr clrb sample sampleb slowsw slowswb
+ phid phia vbp vbpc vbnc vbc core
XCOMP vdd 0 out vth comp vbne vbpe 0 comparator

* Give the integrator a DC operating point through noiseless paths, since
* a real resistor's thermal noise would put microvolts on C_AZ and Cint
* that the chip does not have. Across C_AZ 1 GOhm holds IN within 0.1 mV
* of N against the junction leakage at 70 C, which drops 24 mV across
* 1 TOhm; C_AZ already ties N to IN at every frequency that the write
* loop passes.
RDCA xcore.n in 1G noisy=0
RDCB in out 1T noisy=0
.option gmin=1e-16

* sample a stiff source on 1 pF through a write switch as the kT/C check
VCHECK checkin 0 0.5
XCHECKSW checkin vsw checkg 0 sg13_hv_nmos w=0.6u l=0.45u
XCHECKC checkg 0 cap_cmim w=25.8u l=25.8u

* derive the absolute temperature for kT
BABSOLUTE absolute 0 V=temper+273.15

.control
set num_threads=1

* size the shot noise resistor for 2qI
op
let rshot = 2 * boltz * v(absolute) / (echarge * @idark[dc])
alter rshot = rshot

* read the gate and the copier's transconductance at two dark currents
op
let gate_v = v(xcore.xdark.g)
let out_v = v(out)
let in_v = v(in)
echo "out_v = $&out_v"
echo "in_v = $&in_v"
echo "gate_v = $&gate_v"
set written = $curplot
let current = @idark[dc]
alter idark dc = current * 1.01
op
let current = {$written}.current
let gm = 0.01 * current / (v(xcore.xdark.g) - {$written}.gate_v)
echo "copier $&current $&gm" > noise.txt
alter idark dc = current
let ktc = sqrt(boltz * v(absolute) / 1p)
echo "check_ktc $&ktc" >> noise.txt

* integrate the gate noise at the end of the write
noise v(xcore.xdark.g) vrefs dec 20 1 10g
let gate = onoise_total
echo "gate_rms $&gate" >> noise.txt

* check convergence at both ends of the band
setplot previous
let power = onoise_spectrum^2
let below = integ(power * (frequency le 1e7))
let above = integ(power * (frequency ge 1e3))
let gate_below_10meg_uv = sqrt(below[length(below) - 1]) * 1e6
let gate_above_1k_uv = sqrt(above[length(above) - 1]) * 1e6
echo "gate_below_10meg_uv = $&gate_below_10meg_uv"
echo "gate_above_1k_uv = $&gate_above_1k_uv"

* compare the check switch with kT/C
noise v(checkg) vrefs dec 20 1 10g
let check = onoise_total
echo "check_rms $&check" >> noise.txt
rusage time
.endc

.end
