* Frames at 0.5, 2 and 5 nA

.include circuits/core.spice
.include circuits/channel.spice
.include benches/controller.inc
.include benches/fixture.inc

* 1 nA dark current, calibrated out
.param idark=1n
IDARK in 0 {idark}

* Poisson packets of 8.4 ke-: 0.5, 2 and 5 nA from 180, 380 and 580 us
.include tests/cases/frames_packets.inc

* frame edges every 200 us, 300 ns wide
VSYNCS sync_s 0 PWL(0 0 180u 0 180.001u {vdd} 180.3u {vdd} 180.301u 0
+ 380u 0 380.001u {vdd} 380.3u {vdd} 380.301u 0
+ 580u 0 580.001u {vdd} 580.3u {vdd} 580.301u 0
+ 780u 0 780.001u {vdd} 780.3u {vdd} 780.301u 0)
RSYNC sync_s sync 1k

.control
set num_threads=1
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(ready) v(event)
+ v(vdd) v(vsw) i(VDD) i(VSW) v(xch.out)
tran 100n 782u uic

* count of each frame, read 1 us after its closing edge
meas tran supply find v(vdd) at=780u
echo "supply $&supply" > counts.txt
compose starts values 180e-6 380e-6 580e-6
let k = 0
while k < 3
  let start = starts[k]
  let stop = start + 200e-6
  let readat = stop + 1e-6
  meas tran b0 find v(c0) at=$&readat
  meas tran b1 find v(c1) at=$&readat
  meas tran b2 find v(c2) at=$&readat
  meas tran b3 find v(c3) at=$&readat
  meas tran b4 find v(c4) at=$&readat
  meas tran b5 find v(c5) at=$&readat
  meas tran b6 find v(c6) at=$&readat
  meas tran b7 find v(c7) at=$&readat
  meas tran b8 find v(c8) at=$&readat
  meas tran b9 find v(c9) at=$&readat
  echo "frame $&start $&stop $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7 $&b8 $&b9" >> counts.txt
  let k = k + 1
end

* power of both rails over the 5 nA frame, IBIAS included
meas tran ivdd avg i(VDD) from=580u to=780u
meas tran ivsw avg i(VSW) from=580u to=780u
meas tran vswlevel find v(vsw) at=780u
let power = -(ivdd * supply + ivsw * vswlevel) * 1e6
echo "power_uw = $&power"
meas tran ready_time when v(ready)=0.6 rise=1
rusage time
.endc

.end
