* Start-up from a supply ramp

.include circuits/core.spice
.include circuits/channel.spice
.include benches/controller.inc
.include benches/fixture.inc

.param idark=4n
IDARK in 0 {idark}

* no frame edges
VSYNCS sync_s 0 0
RSYNC sync_s sync 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ready) v(xch.out) v(event) v(vdd)
tran 100n 200u uic

meas tran supply find v(vdd) at=190u
echo "supply $&supply" > startup.txt
wrdata ready.dat v(ready) v(xch.out) v(event)
rusage time
.endc

.end
