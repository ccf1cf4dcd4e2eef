* Transistor record of the event period at 2 nA

.include circuits/core.spice
.include circuits/channel.spice
.include benches/controller.inc
.include benches/fixture.inc

* 1 nA dark current, calibrated out
.param idark=1n
IDARK in 0 {idark}

* 2 nA signal from 170 us, after READY, for about eleven events
ISIG in 0 PWL(0 0 170u 0 170.1u 2n)
VSYNCS sync_s 0 0
RSYNC sync_s sync 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(event) v(ready) v(vdd)
tran 100n 256u uic

* supply and the signal's window for the period
meas tran supply find v(vdd) at=255u
echo "supply $&supply" > record.txt
echo "signal 170.1e-6 256e-6 2e-9 1e-9" >> record.txt
wrdata record.dat v(event) v(ready)
rusage time
.endc

.end
