* Lossless reset over 0.5 to 5 nA

.include circuits/core.spice
.include circuits/channel.spice
.include benches/controller.inc
.include benches/fixture.inc

* 2 nA dark current, calibrated out
.param idark=2n
IDARK in 0 {idark}

* DC signal steps: 0.5 nA, 5 nA, then 2 nA with one frame
ISIG in 0 PWL(0 0 170u 0 170.1u 0.5n 370u 0.5n 370.1u 5n 500u 5n 500.1u 2n)

* frame edges at 600 and 800 us, 300 ns wide
VSYNCS sync_s 0 PWL(0 0 600u 0 600.001u {vdd} 600.3u {vdd} 600.301u 0
+ 800u 0 800.001u {vdd} 800.3u {vdd} 800.301u 0)
RSYNC sync_s sync 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(event) v(vdd) v(xch.out)
tran 100n 802u uic

* steps and frame for the rates and the count
meas tran supply find v(vdd) at=800u
echo "supply $&supply" > steps.txt
echo "step 170.1e-6 370e-6 0.5e-9" >> steps.txt
echo "step 370.1e-6 500e-6 5e-9" >> steps.txt
echo "step 500.1e-6 800e-6 2e-9" >> steps.txt
meas tran b0 find v(c0) at=801u
meas tran b1 find v(c1) at=801u
meas tran b2 find v(c2) at=801u
meas tran b3 find v(c3) at=801u
meas tran b4 find v(c4) at=801u
meas tran b5 find v(c5) at=801u
meas tran b6 find v(c6) at=801u
meas tran b7 find v(c7) at=801u
meas tran b8 find v(c8) at=801u
meas tran b9 find v(c9) at=801u
echo "frame 600e-6 800e-6 $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7 $&b8 $&b9" >> steps.txt
wrdata event.dat v(event)
.endc

.end
