* Packet of the core at 0.5, 2 and 5 nA

.include circuits/core.spice
.include circuits/bias.spice
.include circuits/channel.spice

* supplies from zero in 10 us
VDD vdd 0 PWL(0 0 10u {vdd})
VSW vsw 0 PWL(0 0 10u {vsw})

* references and bias current with their source impedance
VREFS vref_s 0 PWL(0 0 10u 0.35)
RREF vref_s vref 1k
VTHS vth_s 0 PWL(0 0 10u 0.50)
RTH vth_s vth 1k
IBIAS vdd ibias PWL(0 0 10u 100n)

* detector: 5 nA lifts OUT into its window, then 0.5, 2 and 5 nA
CDET in 0 200f
IIN in 0 PWL(0 0 16u 0 16.1u 5n 22u 5n 22.1u 0.5n 42u 0.5n 42.1u 2n 57u 2n 57.1u 5n)

* controls: auto-zero to 16 us, the write switch closed from 11 to 15 us so
* that G sits at VREF and the copier is off; 2 ns edges through 1 kOhm
VAZS az_s 0 PWL(0 {vdd} 16u {vdd} 16.002u 0)
VSAMPLES sample_s 0 PWL(0 0 11u 0 11.002u {vdd} 15u {vdd} 15.002u 0)
VSLOWS slow_s 0 0
VCLRS clr_s 0 0
RAZ az_s az 1k
RSAMPLE sample_s sample 1k
RSLOW slow_s slow 1k
RCLR clr_s clr 1k

* control phases from local inverters, as in the channel
XAZ1 azb az vdd 0 inverter
XAZ2 azi azb vdd 0 inverter
XSA1 sampleb sample vdd 0 inverter
XSA2 samplei sampleb vdd 0 inverter
XSL1 slowb slow vdd 0 inverter
XSL2 slowi slowb vdd 0 inverter
XCL1 clrb clr vdd 0 inverter
XCL2 clri clrb vdd 0 inverter

* dumps of 375 ns at 31 (0.5 nA), 47 and 52 (2 nA), 59 and 61.5 us (5 nA),
* PHI_A low 10 ns around each, driven as the monostable's phases are
VDS phid_s 0 PWL(0 0 31u 0 31.002u {vdd} 31.375u {vdd} 31.377u 0
+ 47u 0 47.002u {vdd} 47.375u {vdd} 47.377u 0 52u 0 52.002u {vdd} 52.375u {vdd} 52.377u 0
+ 59u 0 59.002u {vdd} 59.375u {vdd} 59.377u 0 61.5u 0 61.502u {vdd} 61.875u {vdd} 61.877u 0)
VAS phia_s 0 PWL(0 0 10u {vdd} 30.99u {vdd} 30.992u 0 31.385u 0 31.387u {vdd}
+ 46.99u {vdd} 46.992u 0 47.385u 0 47.387u {vdd} 51.99u {vdd} 51.992u 0 52.385u 0 52.387u {vdd}
+ 58.99u {vdd} 58.992u 0 59.385u 0 59.387u {vdd} 61.49u {vdd} 61.492u 0 61.885u 0 61.887u {vdd})
RDS phid_s phid_b 1k
RAS phia_s phia_b 1k
XPD1 phid_n phid_b vdd 0 inverter
XPD2 phid phid_n vdd 0 inverter
XPA1 phia_n phia_b vdd 0 inverter
XPA2 phia phia_n vdd 0 inverter

* bias and the core, OUT loaded by the comparator's input gate (estimated)
XBIAS vdd 0 ibias vbp vbpc vbn vbnc vbc vbpe vbne bias
XCORE vdd 0 vsw in out vref vth azi azb clri clrb samplei sampleb slowi slowb
+ phid phia vbp vbpc vbnc vbc core
COUT out 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out) v(phid) v(vdd)
tran 20n 63.5u uic

* ramps for Cint, and the fit windows of each dump
meas tran supply find v(vdd) at=60u
echo "supply $&supply" > packet.txt
echo "ramp 23e-6 30.9e-6 0.5e-9" >> packet.txt
echo "ramp 62.3e-6 63.5e-6 5e-9" >> packet.txt
echo "dump 31e-6 23e-6 30.9e-6 32.5e-6 41.9e-6 0.5e-9" >> packet.txt
echo "dump 47e-6 43e-6 46.9e-6 48.5e-6 51.9e-6 2e-9" >> packet.txt
echo "dump 52e-6 48.5e-6 51.9e-6 53.5e-6 56.9e-6 2e-9" >> packet.txt
echo "dump 59e-6 57.6e-6 58.9e-6 59.8e-6 61.4e-6 5e-9" >> packet.txt
echo "dump 61.5e-6 59.8e-6 61.4e-6 62.3e-6 63.5e-6 5e-9" >> packet.txt
wrdata packet.dat v(in) v(out) v(phid)
rusage time
.endc

.end
