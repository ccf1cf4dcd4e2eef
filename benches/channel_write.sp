* Dark write of the channel

.include circuits/channel.spice

.param idark=4n

* supplies from zero in 10 us; the event path's rails are joined here
VDD vdd 0 PWL(0 0 10u {vdd})
VSW vsw 0 PWL(0 0 10u {vsw})

* references and bias current with their source impedance
VREFS vref_s 0 PWL(0 0 10u 0.35)
RREF vref_s vref 1k
VTHS vth_s 0 PWL(0 0 10u 0.50)
RTH vth_s vth 1k
IBIAS vdd ibias PWL(0 0 10u 100n)

* detector with its dark current, and two test currents after hold
CDET in 0 200f
IDARK in 0 {idark}
ITEST in 0 PWL(0 0 190u 0 190.1u 0.5n 210u 0.5n 210.1u 1n)

* controls: reset 12 to 22 us, write to 152 us with the loop capacitor
* from 132 to 153 us, clear 157 to 167 us, dumps off; 2 ns edges through
* 1 kOhm
VAZS az_s 0 PWL(0 {vdd} 22u {vdd} 22.002u 0)
VSAMPLES sample_s 0 PWL(0 0 17u 0 17.002u {vdd} 152u {vdd} 152.002u 0)
VSLOWS slow_s 0 PWL(0 0 132u 0 132.002u {vdd} 153u {vdd} 153.002u 0)
VCLRS clr_s 0 PWL(0 0 157u 0 157.002u {vdd} 167u {vdd} 167.002u 0)
RAZ az_s az 1k
RSAMPLE sample_s sample 1k
RSLOW slow_s slow 1k
RCLR clr_s clr 1k
RDUMP dump_en 0 1k

* the channel alone
XCH vdd 0 vdd 0 vsw in vref vth ibias az sample slow clr dump_en event channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xch.out) v(vdd)
tran 100n 230u uic

meas tran supply find v(vdd) at=190u
echo "supply $&supply" > tests.txt
echo "test 190.1e-6 210e-6 0.5e-9" >> tests.txt
echo "test 210.1e-6 230e-6 1e-9" >> tests.txt
wrdata out.dat v(xch.out)
rusage time
.endc

.end
