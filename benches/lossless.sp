* Lossless reset over 0.5 to 5 nA

.include circuits/core.spice
.include circuits/channel.spice
.include benches/controller.inc
.include benches/fixture.inc

* 2 nA dark current, calibrated out
.param idark=2n
IDARK in 0 {idark}

* DC signal steps: 0.5 nA, 5 nA, then 2 nA with one frame
ISIG in 0 PWL(0 0 170u 0 170.1u 0.5n 320u 0.5n 320.1u 5n 380u 5n 380.1u 2n)

* frame edges at 390 and 590 us, 300 ns wide
VSYNCS sync_s 0 PWL(0 0 390u 0 390.001u {vdd} 390.3u {vdd} 390.301u 0
+ 590u 0 590.001u {vdd} 590.3u {vdd} 590.301u 0)
RSYNC sync_s sync 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(event) v(vdd) v(xch.out)
tran 100n 592u uic

* steps and frame for the rates and the count
meas tran supply find v(vdd) at=590u
echo "supply $&supply" > steps.txt
echo "step 170.1e-6 320e-6 0.5e-9" >> steps.txt
echo "step 320.1e-6 380e-6 5e-9" >> steps.txt
echo "step 380.1e-6 590e-6 2e-9" >> steps.txt
meas tran b0 find v(c0) at=591u
meas tran b1 find v(c1) at=591u
meas tran b2 find v(c2) at=591u
meas tran b3 find v(c3) at=591u
meas tran b4 find v(c4) at=591u
meas tran b5 find v(c5) at=591u
meas tran b6 find v(c6) at=591u
meas tran b7 find v(c7) at=591u
meas tran b8 find v(c8) at=591u
meas tran b9 find v(c9) at=591u
echo "frame 390e-6 590e-6 $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7 $&b8 $&b9" >> steps.txt
wrdata event.dat v(event)
rusage time
.endc

.end
