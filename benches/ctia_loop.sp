CTIA loop gain in acquisition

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

* controls: auto-zero and clear open, Creset on IN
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

* channel around the CTIA
XDUT vdd 0 in out vref az azb clr clrb n ng vbp vbpc vbnc ctia
XRESET 0 in vref vth phid phia resetnet
XCMP vdd 0 out vth compout vbne vbpe 0 comparator
* detector
CDET in 0 200f
* wire loads of the drawn channel, from its extraction, with the dark
* memory's open switches on OUT (darkmem is left out to keep G's held
* level out of the operating point)
CWIN in 0 34f
CWOUT out 0 32f
CWN n 0 9f

* An integrator has no DC operating point. These 1 TOhm paths give it one,
* as in auto-zero, and leave the loop gain alone above a few Hz.
RINREF in vref 1T
RNOUT n out 1T
* The default gmin of 1 pS at every junction would drop volts across 1 TOhm.
.option gmin=1e-16

* break the loop between C_AZ and the OTA gate
VINJ ng n dc 0 ac 1
IINJ 0 ng dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(n) v(ng) v(out) v(in) i(vinj)
op
let out_op = v(out)
echo "out_op_v = $&out_op"
let vdd_level = v(vdd)
set vdd_level = $&vdd_level

* measure Creset on IN, then off
foreach state 0 1
  if $state = 1
    alter VPD dc = 0
    alter VPA dc = $vdd_level
  end

  * voltage injection, and the OTA's own gain
  alter VINJ acmag = 1
  alter IINJ acmag = 0
  ac dec 40 10 1g
  let tv = -v(n)/v(ng)
  let ota_db = db(v(out)/v(ng))
  meas ac ota_gain_db find ota_db at=10
  set gain_db = $&ota_gain_db
  set voltage_plot = $curplot

  * current injection
  alter VINJ acmag = 0
  alter IINJ acmag = 1
  ac dec 40 10 1g
  let ti = i(vinj)/(1 - i(vinj))
  let tv = {$voltage_plot}.tv
  if $state = 0
    wrdata loop_on.dat tv ti
  else
    wrdata loop_off.dat tv ti
  end
end

echo "dc_gain_db = $gain_db"
rusage time
.endc

.end
