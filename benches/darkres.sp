* Dark residual 1 ms after hold

.include circuits/core.spice
.include circuits/channel.spice
.include benches/controller.inc
.include benches/fixture.inc

.param idark=4n
IDARK in 0 {idark}

* hold starts when SAMPLE falls, 152 us into the run; test currents of
* 0.5 and 1 nA around 1 ms after it keep OUT ramping in its window
ITEST in 0 PWL(0 0 1100u 0 1100.1u 0.5n 1150u 0.5n 1150.1u 1n)

* no frame edges
VSYNCS sync_s 0 0
RSYNC sync_s sync 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xch.out) v(event) v(vdd)
tran 100n 1200u uic

meas tran supply find v(vdd) at=1100u
echo "supply $&supply" > tests.txt
echo "test 1100.1e-6 1150e-6 0.5e-9" >> tests.txt
echo "test 1150.1e-6 1200e-6 1e-9" >> tests.txt
wrdata out.dat v(xch.out) v(event)
rusage time
.endc

.end
