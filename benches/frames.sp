* Frame after power-up and calibration

.include circuits/core.spice
.include circuits/channel.spice
.include benches/controller.inc
.include benches/fixture.inc

* 1 nA dark current, calibrated out
.param idark=1n
IDARK in 0 {idark}

* Each record's deck adds the packets of its frame, 180 to 380 us, from
* one of the generated files in tests/cases.

* frame edges at 180 and 380 us, 300 ns wide
VSYNCS sync_s 0 PWL(0 0 180u 0 180.001u {vdd} 180.3u {vdd} 180.301u 0
+ 380u 0 380.001u {vdd} 380.3u {vdd} 380.301u 0)
RSYNC sync_s sync 1k

.control
set num_threads=1
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(ready)
+ v(vdd) v(vsw) i(VDD) i(VSW)
tran 100n 382u uic

* count of the frame, read 1 us after its closing edge
meas tran supply find v(vdd) at=380u
meas tran b0 find v(c0) at=381u
meas tran b1 find v(c1) at=381u
meas tran b2 find v(c2) at=381u
meas tran b3 find v(c3) at=381u
meas tran b4 find v(c4) at=381u
meas tran b5 find v(c5) at=381u
meas tran b6 find v(c6) at=381u
meas tran b7 find v(c7) at=381u
meas tran b8 find v(c8) at=381u
meas tran b9 find v(c9) at=381u
echo "supply $&supply" > counts.txt
echo "frame 180e-6 380e-6 $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7 $&b8 $&b9" >> counts.txt

* rail levels and mean currents over the frame, IBIAS included
meas tran ivdd avg i(VDD) from=180u to=380u
meas tran ivsw avg i(VSW) from=180u to=380u
meas tran vswlevel find v(vsw) at=380u
echo "rails $&supply $&ivdd $&vswlevel $&ivsw" >> counts.txt

meas tran ready_time when v(ready)=0.6 rise=1
echo "ready $&ready_time" >> counts.txt
rusage time
.endc

.end
