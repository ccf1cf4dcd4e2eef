* Dark write loop gain

.include circuits/ctia.spice
.include circuits/resetnet.spice
.include circuits/darkmem.spice

.param idark=4n

* supplies, references and bias
VDD vdd 0 {vdd}
VSW vsw 0 {vsw}
VREFS vref_s 0 0.35
RREF vref_s vref 1k
VTHS vth_s 0 0.50
RTH vth_s vth 1k
IBIAS vdd ibias 100n

* detector
CDET in 0 200f
IDARK in 0 {idark}

* controls held in the write: AZ and CLR low, SAMPLE high, reset idle;
* SLOW is stepped by the control block
.param slow=0
VAZ az 0 0
VAZB azb 0 {vdd}
VCLR clr 0 0
VCLRB clrb 0 {vdd}
VSAMPLE sample 0 {vdd}
VSAMPLEB sampleb 0 0
VSLOW slowsw 0 {vdd*slow}
VSLOWB slowswb 0 {vdd*(1-slow)}
VPHID phid 0 0
VPHIA phia 0 {vdd}

* blocks of the core, OUT split at the write switch
XBIAS vdd 0 ibias vbp vbpc vbn vbnc vbc vbpe vbne bias
XCTIA vdd 0 in outa vref az azb clr clrb n n vbp vbpc vbnc ctia
XRESET 0 in vref vth phid phia resetnet
XDARK vdd 0 vsw in outb vref sample sampleb slowsw slowswb vbc darkmem
XCOMP vdd 0 outa vth comp vbne vbpe 0 comparator

* wire loads of the drawn channel, from its extraction
CWIN in 0 34f
CWOUT outa 0 32f
CWN n 0 9f
CWG xdark.g 0 28.5f

* DC paths for the integrator's operating point only. 1 TOhm across Cint
* sets the write's balance within 1 pA and moves the loop gain only below
* 10 Hz. Across C_AZ, which ties N to IN anyway, 1 GOhm holds IN within
* 0.1 mV of N against the junction leakage at 70 C.
RDCA n in 1G
RDCB in outa 1T
* the default gmin of 1 pS at every junction would drop volts across them
.option gmin=1e-16

* injection between the OTA (outa) and the write switch (outb)
VINJ outb outa DC 0 AC 0
IINJ 0 outb DC 0 AC 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* loop gain with Cint alone, then with the loop capacitor on IN
foreach state 0 1
  alterparam slow = $state
  reset
  op
  print v(outa) v(in) v(xdark.g) v(xdark.d) v(vbc) v(vdd)

  * voltage injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 10 100meg
  let tv = -v(outa) / v(outb)
  set voltage_plot = $curplot

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 100meg
  let ti = i(vinj) / (1 - i(vinj))

  let tv = {$voltage_plot}.tv
  if $state = 0
    wrdata loop_write.dat tv ti
  else
    wrdata loop_slow.dat tv ti
  end
end
rusage time
.endc

.end
