* Event path around the CTIA

.include benches/event_channel.inc

* detector current out of IN: 2 nA for 6 us brings OUT near VTH, then
* 0.5, 2 and 5 nA, each for three events or more, and an overload
IIN in 0 PWL(0 0.5n 4u 0.5n 4.1u 2n 10u 2n 10.1u 0.5n 95u 0.5n 95.1u 2n 123u 2n
+ 123.1u 5n 136u 5n 136.1u 50n 140u 50n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out) v(comp) v(phi_d) v(phi_a) v(event) v(vdd) i(vcomp) i(vone)
* Hold the step to 20 ns. A ramp or a slow comparator node then crosses its
* detector's threshold over several steps, instead of one step having to
* carry a whole chain of edges through Newton.
tran 20n 140u

* windows for the post-script
let supply = mean(v(vdd))
echo "supply $&supply" > steps.txt
echo "threshold 0.5" >> steps.txt
echo "idle 6e-6 12e-6" >> steps.txt
echo "step 10.1e-6 95e-6 0.5e-9" >> steps.txt
echo "step 95.1e-6 123e-6 2e-9" >> steps.txt
echo "step 123.1e-6 136e-6 5e-9" >> steps.txt
echo "overload 136.1e-6 140e-6 50e-9" >> steps.txt
let comparator_current = -i(vcomp)
let monostable_current = -i(vone)
wrdata event.dat v(in) v(out) v(comp) v(phi_d) v(phi_a) v(event) comparator_current monostable_current
rusage time
.endc

.end
