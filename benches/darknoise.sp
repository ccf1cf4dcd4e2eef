* Noise sampled into the dark memory

.param idark=4n
.param autozero=0
.param sampling=1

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

* set the controls: the write by default, auto-zero with autozero=1
VAZ az 0 {vdd*autozero}
VAZB azb 0 {vdd*(1-autozero)}
VSAMPLE sample 0 {vdd*sampling}
VSAMPLEB sampleb 0 {vdd*(1-sampling)}
VPHID phid 0 0
VPHIA phia 0 {vdd}

* place the blocks of the core
XBIAS vdd 0 ibias vbp vbpc vbn vbnc vbc bias
XCTIA vdd 0 in out vref az azb n n vbp vbpc vbn vbnc ctia
XRESET 0 in vref vth phid phia resetnet
XDARK vdd 0 vsw in out sample sampleb vbc darkmem
XCOMP vdd 0 out vth comp vbn vbp comparator

* give the integrator a DC operating point
* Keep these paths noiseless. Through 1 TOhm their thermal noise would put
* tens of microvolts on C_AZ and Cint that the chip does not have.
RDCA n in 1T noisy=0
RDCB in out 1T noisy=0
.option gmin=1e-16

* hold G at its written level once SAMPLE falls
VHOLD hold 0 0.5
RHOLD xdark.g hold 10G noisy=0

* write a second memory from a stiff source as the kT/C reference
VCHECKOUT checkout 0 0.5
VCHECKIN checkin 0 0.35
XCHECK vdd 0 vsw checkin checkout sample sampleb vbc darkmem

* derive the absolute temperature for kT
BABSOLUTE absolute 0 V=temper+273.15

.control
set num_threads=1
let cutoff = 1e7
let flicker_edge = 1e3

* read the copier in the write
op
let id = @n.xdark.xmc.nsg13_lv_nmos[ids]
let gm = @n.xdark.xmc.nsg13_lv_nmos[gm]
let gms = gm + @n.xdark.xmc.nsg13_lv_nmos[gmb] + @n.xdark.xmc.nsg13_lv_nmos[gds]
let ktc = sqrt(boltz * v(absolute) / @c.xcheck.xch.c1[capacitance])
alter vhold dc = v(xdark.g)
let out_v = v(out)
let in_v = v(in)
let gate_v = v(xdark.g)
let copier_id_na = id * 1e9
let copier_gm_ns = gm * 1e9
let copier_gms_ns = gms * 1e9
echo "out_v = $&out_v"
echo "in_v = $&in_v"
echo "gate_v = $&gate_v"
echo "copier_id_na = $&copier_id_na"
echo "copier_gm_ns = $&copier_gm_ns"
echo "copier_gms_ns = $&copier_gms_ns"
echo "copier $&id $&gm $&gms" > noise.txt
echo "check_ktc $&ktc" >> noise.txt

* integrate the gate noise in the write
noise v(xdark.g) vrefs dec 20 1 10g
let gate = onoise_total
let gate_uv = gate * 1e6
echo "gate_uv = $&gate_uv"
echo "gate_rms $&gate" >> noise.txt

* check convergence at both ends of the band
setplot noise1
let power = onoise_spectrum^2
let below = integ(power * (frequency le cutoff))
let above = integ(power * (frequency ge flicker_edge))
let gate_below_10meg_uv = sqrt(below[length(below) - 1]) * 1e6
let gate_above_1k_uv = sqrt(above[length(above) - 1]) * 1e6
echo "gate_below_10meg_uv = $&gate_below_10meg_uv"
echo "gate_above_1k_uv = $&gate_above_1k_uv"

* compare the reference memory with kT/C
noise v(xcheck.g) vrefs dec 20 1 10g
let check = onoise_total
let check_uv = check * 1e6
let check_ktc_uv = op1.ktc * 1e6
echo "check_uv = $&check_uv"
echo "check_ktc_uv = $&check_ktc_uv"
echo "check_rms $&check" >> noise.txt

* integrate C_AZ at the auto-zero before the write, Chold on OUT
alterparam autozero=1
reset
noise v(n,in) vrefs dec 20 1 10g
let first = onoise_total
let az_write_uv = first * 1e6
echo "az_write_uv = $&az_write_uv"
echo "az_rms $&first" >> noise.txt

* integrate C_AZ at the auto-zero before acquisition, Chold off
alterparam sampling=0
reset
alter vhold dc = op1.gate_v
op
let gate_hold_v = v(xdark.g)
echo "gate_hold_v = $&gate_hold_v"
noise v(n,in) vrefs dec 20 1 10g
let second = onoise_total
let az_acquire_uv = second * 1e6
echo "az_acquire_uv = $&az_acquire_uv"
echo "az_rms $&second" >> noise.txt
.endc

.end
