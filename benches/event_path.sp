* Event path: comparator, monostable and reset network in the loop

.param iin=0.5n

* supplies, the comparator and monostable on their own source
VDD vdd 0 {vdd}
VBLOCK vblock 0 {vdd}

* bias units
IBN vdd vbn 100n
XBN vbn vbn 0 0 sg13_lv_nmos w=1u l=2u
IBP vbp 0 25n
XBP vbp vbp vdd vdd sg13_lv_pmos w=1u l=2u
* bias line load, for the gates that share these lines in the channel
CBN vbn 0 200f
CBP vbp vdd 200f

* references through 1 kOhm
VREFS vref_source 0 0.35
RREF vref_source vref 1k
VTHS vth_source 0 0.5
RTH vth_source vth 1k

* integrator fixture standing in for the CTIA
* OUT = 0.35 V + 1e4 (VREF - VG); 1 GOhm only gives VG a DC path.
EINT out_raw 0 vref vg 1e4
VOFFSET out out_raw 0.35
CINT out vg 100f
RDC vg vref 1G
IIN vg 0 pwl(0 0 1n {iin})

* dump enable, low for 5 us
VEN en_source 0 pwl(0 0 5u 0 5.001u {vdd})
REN en_source dump_en 1k

* blocks under test
XCOMP vblock 0 out vth comp vbn vbp comparator
XONE vblock 0 comp dump_en phi_d phi_a event vbn vbp monostable
XRESET 0 vg vref vth phi_d phi_a resetnet

* event load
XLOAD event_buffered event vdd 0 sg13g2_buf_1

.csparam half={vdd/2}

* First-order steps under tight truncation control: second-order gear
* collapses its step on the fast edges, trapezoidal steps ring and flip the
* latches, and with the default trtol a step can jump them. The small gmin
* and abstol keep the idle bias devices, which sit at zero drain voltage on
* high-impedance gates, from stalling the step.
.options maxord=1 trtol=1 gmin=1e-15 abstol=1e-14

.control
set num_threads=1
save v(out) v(comp) v(phi_d) v(phi_a) v(event) i(vblock)
let low = 0.3
let packet = 15f
let cint = 100f
let worst_error = 0
let pulse_min = 1
let pulse_max = 0
let event_min = 1
let gap_min = 1

* run each input current for at least six events
foreach current 0.5n 2n 5n 20n
  setplot const
  alterparam iin = $current
  reset
  let iin_now = $current
  let stop = 6u + 6.5 * packet / iin_now
  set stop_time = "$&stop"
  echo "running iin = $current to $stop_time s"
  tran 5n $stop_time
  let iin_now = $current
  let packet = 15f
  let cint = 100f

  * count events and dumps
  let samples = length(time)
  let event_high = v(event) gt half
  let dump_high = v(phi_d) gt half
  let event_steps = event_high[1,samples-1] - event_high[0,samples-2]
  let dump_steps = dump_high[1,samples-1] - dump_high[0,samples-2]
  let events = mean(event_steps gt 0.5) * (samples - 1)
  let dumps = mean(dump_steps gt 0.5) * (samples - 1)

  * balance the charge from the start to just after the last event
  meas tran out_start find v(out) at=0
  meas tran event_last when v(event)=half rise=last
  let t_end = event_last + 50n
  meas tran out_end find v(out) at=$&t_end
  let charge_in = iin_now * t_end - cint * (out_end - out_start)
  let error = 100 * (events * packet / charge_in - 1)
  let error_size = abs(error)
  let packet_fc = charge_in / events * 1e15
  echo "at $current: events $&events dumps $&dumps packet_fc $&packet_fc error_pct $&error"
  set error_now = "$&error_size"

  * pulse widths and non-overlap on the second and the last whole event
  let width = 1
  let width_max = 0
  let event_width = 1
  let gap = 1
  let last_whole = events - 1
  foreach which 2 $&last_whole
    meas tran d_up when v(phi_d)=half rise=$which
    let t_back = d_up - 100n
    meas tran d_down when v(phi_d)=half fall=1 td=$&d_up
    meas tran e_up when v(event)=half rise=1 td=$&t_back
    meas tran e_down when v(event)=half fall=1 td=$&e_up
    meas tran a_down when v(phi_a)=0.3 fall=1 td=$&t_back
    meas tran d_on when v(phi_d)=0.3 rise=1 td=$&t_back
    meas tran d_off when v(phi_d)=0.3 fall=1 td=$&d_up
    meas tran a_on when v(phi_a)=0.3 rise=1 td=$&d_off
    let candidate = d_down - d_up
    if candidate < width
      let width = candidate
    end
    let candidate = d_down - d_up
    if candidate > width_max
      let width_max = candidate
    end
    let candidate = e_down - e_up
    if candidate < event_width
      let event_width = candidate
    end
    let candidate = d_on - a_down
    if candidate < gap
      let gap = candidate
    end
    let candidate = a_on - d_off
    if candidate < gap
      let gap = candidate
    end
  end
  echo "at $current: pulse $&width to $&width_max event $&event_width gap $&gap"
  set width_now = "$&width"
  set width_max_now = "$&width_max"
  set event_now = "$&event_width"
  set gap_now = "$&gap"

  * idle current before DUMP_EN rises
  if iin_now < 1n
    let iblock = -i(vblock)
    meas tran idle avg iblock from=1u to=4.9u
    set idle_now = "$&idle"
  end

  * average current over the last four periods, well after the catch-up,
  * and comparator delays at 5 nA, 50 mV/us
  if iin_now > 3n
    if iin_now < 10n
      let iblock = -i(vblock)
      let settled = events - 4
      meas tran event_settled when v(event)=half rise=$&settled
      meas tran average avg iblock from=$&event_settled to=$&event_last
      set packet_now = "$&packet_fc"
      meas tran dump_start when v(phi_d)=half rise=$&last_whole
      let t_back = dump_start - 1.5u
      meas tran cross when v(out)=0.5 rise=1 td=$&t_back
      meas tran comp_up when v(comp)=half rise=1 td=$&cross
      meas tran comp_down when v(comp)=half fall=1 td=$&dump_start
      meas tran out_peak max v(out) from=10u to=$&event_last
      meas tran out_floor min v(out) from=10u to=$&event_last
      set average_now = "$&average"
      let delay_rise = comp_up - cross
      let delay_fall = comp_down - dump_start
      set rise_now = "$&delay_rise"
      set fall_now = "$&delay_fall"
      set peak_now = "$&out_peak"
      set floor_now = "$&out_floor"
    end
  end

  * event rate at 20 nA
  if iin_now > 10n
    meas tran event_second when v(event)=half rise=2
    let rate = (events - 2) / (event_last - event_second)
    set rate_now = "$&rate"
  end

  * keep the worst case
  setplot const
  let candidate = $error_now
  if candidate > worst_error
    let worst_error = candidate
  end
  let candidate = $width_now
  if candidate < pulse_min
    let pulse_min = candidate
  end
  let candidate = $width_max_now
  if candidate > pulse_max
    let pulse_max = candidate
  end
  let candidate = $event_now
  if candidate < event_min
    let event_min = candidate
  end
  let candidate = $gap_now
  if candidate < gap_min
    let gap_min = candidate
  end
end

* figures
setplot const
let pulse_ns = pulse_min * 1e9
let pulse_max_ns = pulse_max * 1e9
let event_ns = event_min * 1e9
let nonoverlap_ns = gap_min * 1e9
let charge_error_pct = worst_error
let overload_rate_khz = $rate_now / 1e3
let idle_na = $idle_now * 1e9
let avg_na_5n = $average_now * 1e9
let comp_delay_ns = $rise_now * 1e9
let comp_fall_ns = $fall_now * 1e9
echo "pulse_ns = $&pulse_ns"
echo "pulse_max_ns = $&pulse_max_ns"
echo "event_ns = $&event_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "charge_error_pct = $&charge_error_pct"
echo "overload_rate_khz = $&overload_rate_khz"
echo "idle_na = $&idle_na"
echo "avg_na_5n = $&avg_na_5n"
echo "comp_delay_ns = $&comp_delay_ns"
echo "comp_fall_ns = $&comp_fall_ns"
echo "packet_fc_5n = $packet_now"
echo "out_peak_v = $peak_now"
echo "out_floor_v = $floor_now"
.endc

.end
