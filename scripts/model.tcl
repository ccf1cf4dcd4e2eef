# Model against the transistors

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here deck.tcl]
source [file join $here post_event.tcl]
source [file join $here darkres.tcl]
source [file join $here modelsim.tcl]

namespace eval model {
    # Boltzmann's constant, J/K
    variable boltzmann 1.380649e-23

    # the record's currents: 1 nA dark, calibrated out, then 2 nA of signal
    variable dark 1e-9
    variable signal 2e-9
}

# Median of a list of numbers
proc model::median {values} {
    if {[llength $values] == 0} {
        error "model: median of nothing"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {0.5 * ([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle])}]
}

# Packet charge against signal current: least-squares line through the
# charges of a dict keyed by current. Returns q_packet (at zero current)
# and q_per_signal.
proc model::packet_fit {charges} {
    if {[dict size $charges] < 2} {
        error "model: a packet fit needs two currents or more"
    }
    set currents [dict keys $charges]
    set values [dict values $charges]
    lassign [modelsim::fit $currents $values] offset slope
    return [dict create q_packet $offset q_per_signal $slope]
}

# Rising edges through LEVEL between T0 and T1
proc model::rises_between {times values level t0 t1} {
    set found {}
    foreach time [measure::crossings $times $values $level rise] {
        if {$time >= $t0 && $time < $t1} {
            lappend found $time
        }
    }
    return $found
}

# Charge per ampere of dark current that the copier withholds in a dump.
# Its source sits on IN and acts at 1/UT, so IN's excursion dV scales the
# copier's current by exp(-dV/UT). Returns the mean over the dumps that
# start between T0 and T1 of the integral of 1 - exp(-dV/UT) over SPAN
# seconds, with dV taken against IN's level just before PHI_D rises.
proc model::copier_loss {times in phi_d level t0 t1 span ut} {
    if {$ut <= 0} {
        error "model: UT of $ut is not positive"
    }
    set starts [rises_between $times $phi_d $level $t0 $t1]
    if {[llength $starts] == 0} {
        error "model: no dump between $t0 and $t1"
    }
    set losses {}
    foreach start $starts {
        set before [event::value_at $times $in [expr {$start - 10e-9}]]
        set shortfall [lmap value $in {expr {1.0 - exp(-($value - $before) / $ut)}}]
        lappend losses [event::integral $times $shortfall $start [expr {$start + $span}]]
    }
    return [expr {[tcl::mathop::+ {*}$losses] / [llength $losses]}]
}

# Median time constant of OUT's fall in each dump that starts between T0
# and T1: the time from PHI_D's rise until OUT has covered 63 % of its drop
# over SPAN seconds
proc model::settle_tau {times out phi_d level t0 t1 span} {
    set starts [rises_between $times $phi_d $level $t0 $t1]
    if {[llength $starts] == 0} {
        error "model: no dump between $t0 and $t1"
    }
    set taus {}
    foreach start $starts {
        set high [event::value_at $times $out $start]
        set low [event::value_at $times $out [expr {$start + $span}]]
        if {$low >= $high} {
            error "model: OUT does not fall in the dump at $start"
        }
        set mark [expr {$high - 0.632 * ($high - $low)}]
        set reached {}
        foreach time [measure::crossings $times $out $mark fall] {
            if {$time >= $start} {
                set reached $time
                break
            }
        }
        if {$reached eq "" || $reached > $start + $span} {
            error "model: OUT never settles in the dump at $start"
        }
        lappend taus [expr {$reached - $start}]
    }
    return [median $taus]
}

# Straight line through a waveform's samples between T0 and T1, as
# {offset slope}
proc model::line_fit {times values t0 t1} {
    set xs {}
    set ys {}
    foreach t $times v $values {
        if {$t >= $t0 && $t <= $t1} {
            lappend xs $t
            lappend ys $v
        }
    }
    if {[llength $xs] < 3} {
        error "model: fewer than three samples from $t0 to $t1"
    }
    return [modelsim::fit $xs $ys]
}

# Packets of the core from the packet bench's record. Cint comes from the
# ramps of OUT at two known currents. A dump's packet is Cint times the step
# between the lines fitted to OUT before and after it, both taken at the
# dump's start, since the same current ramps OUT on either side. Returns
# cint and a dict of packets keyed by current, each a list.
proc model::packet_charges {records table} {
    set times [measure::column $table time]
    set out [measure::column $table v(out)]
    set ramps [measure::records_of $records ramp]
    if {[llength $ramps] != 2} {
        error "model: two ramps are needed, not [llength $ramps]"
    }
    set slopes {}
    set currents {}
    foreach ramp $ramps {
        lassign $ramp t0 t1 current
        lappend slopes [lindex [line_fit $times $out $t0 $t1] 1]
        lappend currents $current
    }
    lassign $slopes slope_a slope_b
    lassign $currents current_a current_b
    if {$slope_a == $slope_b} {
        error "model: the two ramps have one slope"
    }
    set cint [expr {($current_b - $current_a) / ($slope_b - $slope_a)}]
    if {$cint <= 0} {
        error "model: OUT ramps against the current"
    }
    set leak [expr {$current_a - $cint * $slope_a}]

    set packets [dict create]
    foreach dump [measure::records_of $records dump] {
        if {[llength $dump] != 6} {
            error "model: a dump record needs six numbers"
        }
        lassign $dump start before_0 before_1 after_0 after_1 current
        lassign [line_fit $times $out $before_0 $before_1] offset_before slope_before
        lassign [line_fit $times $out $after_0 $after_1] offset_after slope_after
        set step [expr {($offset_before + $slope_before * $start) - ($offset_after + $slope_after * $start)}]
        if {$step <= 0} {
            error "model: OUT does not fall in the dump at $start"
        }
        dict lappend packets $current [expr {$cint * $step}]
    }
    if {[dict size $packets] < 2} {
        error "model: dumps at two currents or more are needed"
    }
    return [dict create cint $cint leak $leak packets $packets]
}

# IN's level just before each dump, keyed by current, each a list
proc model::in_levels {records times in} {
    set levels [dict create]
    foreach dump [measure::records_of $records dump] {
        lassign $dump start
        dict lappend levels [lindex $dump 5] [event::value_at $times $in [expr {$start - 10e-9}]]
    }
    return $levels
}

# Rms over F0 to F1 of a noise density table (V or A per root Hz)
proc model::band_rms {frequencies density f0 f1} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $density]} {
        error "model: a noise density needs matching frequencies and values"
    }
    if {$f0 < [lindex $frequencies 0] || $f1 > [lindex $frequencies end]} {
        error "model: the band $f0 to $f1 Hz lies outside the analysis"
    }
    set power [lmap value $density {expr {$value * $value}}]
    return [expr {sqrt([event::integral $frequencies $power $f0 $f1])}]
}

# Mean event period between T0 and T1, from the second event on
proc model::period {times values supply t0 t1} {
    set events [measure::events_between $times $values $supply $t0 $t1]
    return [expr {1.0 / [measure::event_rate $events]}]
}

# Timing of the comparator and the monostable from the event bench's
# record, at the step nearest the record's current, and the recovery in
# overload
proc model::event_parameters {folder} {
    variable signal
    set records [measure::read_records [file join $folder steps.txt]]
    set supply [lindex [measure::records_of $records supply] 0 0]
    set threshold [lindex [measure::records_of $records threshold] 0 0]
    set half [expr {0.5 * $supply}]
    set table [measure::read_table [file join $folder event.dat]]
    set times [measure::column $table time]
    set out [measure::column $table v(out)]
    set comp [measure::column $table v(comp)]
    set phi_d [measure::column $table v(phi_d)]

    # comparator delays and the pulse
    set nearest {}
    foreach step [measure::records_of $records step] {
        lassign $step start stop current
        if {$nearest eq "" || abs($current - $signal) < abs([lindex $nearest 2] - $signal)} {
            set nearest $step
        }
    }
    lassign $nearest start stop
    set found [dict create]
    set out_up [rises_between $times $out $threshold $start $stop]
    set comp_up [rises_between $times $comp $half $start $stop]
    dict set found t_comp_rise [median [event::delays $out_up $comp_up]]
    set out_down [measure::crossings $times $out $threshold fall]
    set falls {}
    foreach fall [measure::crossings $times $comp $half fall] {
        if {$fall >= $start && $fall < $stop} {
            lappend falls $fall
        }
    }
    dict set found t_comp_fall [median [event::delays $out_down $falls]]
    set pulses {}
    foreach rise [rises_between $times $phi_d $half $start $stop] {
        foreach fall [measure::crossings $times $phi_d $half fall] {
            if {$fall > $rise} {
                lappend pulses [expr {$fall - $rise}]
                break
            }
        }
    }
    dict set found t_pulse [median $pulses]

    # recovery: a dump's end to the next dump's start in overload
    lassign [lindex [measure::records_of $records overload] 0] start stop
    set waits {}
    set d_up [rises_between $times $phi_d $half $start $stop]
    foreach fall [measure::crossings $times $phi_d $half fall] {
        if {$fall < $start || $fall > $stop} continue
        foreach rise $d_up {
            if {$rise > $fall} {
                lappend waits [expr {$rise - $fall}]
                break
            }
        }
    }
    dict set found t_recovery [median $waits]
    return $found
}

# Packet, Cint, IN's sag, settling and the copier's share of a dump from
# the packet bench, which dumps the drawn core with 375 ns phases while its
# copier is meant to be off. Whatever the copier still sources (its leak,
# from the ramps) is taken out: the CTIA integrates the current less the
# leak, and each packet already lacks the leak's share of the dump. UT is
# kT/q at the corner.
proc model::core_parameters {folder ut} {
    variable signal
    set records [measure::read_records [file join $folder packet.txt]]
    set supply [lindex [measure::records_of $records supply] 0 0]
    set half [expr {0.5 * $supply}]
    set table [measure::read_table [file join $folder packet.dat]]
    set times [measure::column $table time]
    set in [measure::column $table v(in)]
    set phi_d [measure::column $table v(phid)]

    # settling and IN's excursion in the dumps at the record's current
    set starts {}
    foreach dump [measure::records_of $records dump] {
        if {abs([lindex $dump 5] - $signal) < 1e-12} {
            lappend starts [lindex $dump 0]
        }
    }
    if {[llength $starts] == 0} {
        error "model: the packet bench has no dump at [format %g $signal] A"
    }
    set t0 [expr {[tcl::mathfunc::min {*}$starts] - 0.1e-6}]
    set t1 [expr {[tcl::mathfunc::max {*}$starts] + 0.1e-6}]
    set result [dict create]
    dict set result tau_settle [settle_tau $times [measure::column $table v(out)] $phi_d $half $t0 $t1 0.8e-6]
    set loss [copier_loss $times $in $phi_d $half $t0 $t1 2e-6 $ut]
    dict set result copier_loss $loss

    # packet and IN's level against the CTIA's current
    set found [packet_charges $records $table]
    set leak [dict get $found leak]
    set means [dict create]
    dict for {current packets} [dict get $found packets] {
        set mean [expr {[tcl::mathop::+ {*}$packets] / [llength $packets]}]
        dict set means [expr {$current - $leak}] [expr {$mean + $loss * $leak}]
    }
    set result [dict merge $result [packet_fit $means]]
    set levels [dict create]
    dict for {current values} [in_levels $records $times $in] {
        dict set levels [expr {$current - $leak}] [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }
    dict set result in_sag [expr {-[dict get [packet_fit $levels] q_per_signal]}]
    dict set result c_int [dict get $found cint]
    dict set result leak $leak
    return $result
}

# Charge noise of a packet and the threshold's noise, from the noise deck.
# The packet carries IN's noise on Creset and Creset's own kT/C; the
# comparator's noise counts up to the bandwidth of its rise delay.
proc model::noise_parameters {folder creset temperature t_comp_rise} {
    variable boltzmann
    set table [measure::read_table [file join $folder in_noise.dat]]
    set frequencies [measure::column $table frequency]
    set in_rms [band_rms $frequencies [measure::column $table in_density] \
                    [lindex $frequencies 0] [lindex $frequencies end]]
    set kelvin [expr {$temperature + 273.15}]
    set packet [expr {sqrt(pow($creset * $in_rms, 2) + $boltzmann * $kelvin * $creset)}]

    set table [measure::read_table [file join $folder threshold_noise.dat]]
    set frequencies [measure::column $table frequency]
    set corner [expr {1.0 / (2.0 * acos(-1) * $t_comp_rise)}]
    set threshold [band_rms $frequencies [measure::column $table threshold_density] \
                       [lindex $frequencies 0] $corner]
    return [dict create in_rms $in_rms noise_packet $packet noise_threshold $threshold]
}

# Write a model parameter file
proc model::write_parameters {path parameters heading} {
    set channel [open $path w]
    puts $channel "# $heading"
    dict for {name value} $parameters {
        puts $channel [format "%-18s %.6e" $name $value]
    }
    close $channel
}

# Compose a bench into FOLDER, with the dark current set where it has one,
# run it and return its analysis seconds
proc model::run_bench {bench folder {dark {}}} {
    set root [file dirname $::here]
    set text [deck::compose [file join $root benches $bench.sp] \
                  [deck::setting SIGNOFF_HEADER] [deck::setting SIGNOFF_NETLIST] $root $folder]
    if {$dark ne ""} {
        if {![regsub -line -nocase {^\.param idark=\S+$} $text ".param idark=$dark" text]} {
            error "model: $bench sets no dark current"
        }
    }
    set deck [file join $folder $bench.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    return [deck::analysis_seconds [deck::simulate $deck $folder]]
}

# Run the block benches, write the parameters, run the model and the
# transistor record, and print both periods
proc report {folder} {
    set seconds 0.0
    foreach {bench dark} [list event_path {} model_packet {} core_write $model::dark \
                              darkres_noise $model::dark model_noise {} model_record {}] {
        set seconds [expr {$seconds + [model::run_bench $bench $folder $dark]}]
    }

    # block figures
    set parameters [dict create]
    set frozen [frozen_noise $folder]
    set temperature [deck::setting SIGNOFF_TEMP]
    set ut [expr {$model::boltzmann * ($temperature + 273.15) / 1.602176634e-19}]
    set event [model::event_parameters $folder]
    set packet [model::core_parameters $folder $ut]
    set core [residual $folder]
    set vdd [deck::setting SIGNOFF_VDD]
    set v_ref 0.35
    set v_th 0.50
    set creset [expr {[dict get $packet q_packet] / ($v_th - $v_ref)}]
    set noise [model::noise_parameters $folder $creset $temperature [dict get $event t_comp_rise]]

    dict set parameters c_int [dict get $packet c_int]
    dict set parameters v_ref $v_ref
    dict set parameters v_th $v_th
    dict set parameters v_out_min 0.2
    dict set parameters v_out_max [expr {$vdd - 0.2}]
    dict set parameters q_packet [dict get $packet q_packet]
    dict set parameters q_per_signal [dict get $packet q_per_signal]
    dict set parameters q_per_dark [expr {-[dict get $packet copier_loss]}]
    foreach name {t_comp_rise t_comp_fall t_pulse t_recovery} {
        dict set parameters $name [dict get $event $name]
    }
    dict set parameters tau_settle [dict get $packet tau_settle]
    dict set parameters residual_per_dark [expr {[dict get $core residual] / $model::dark}]
    dict set parameters noise_dark [dict get $frozen noise]
    dict set parameters dark_noise_at $model::dark
    dict set parameters noise_packet [dict get $noise noise_packet]
    dict set parameters noise_threshold [dict get $noise noise_threshold]
    dict set parameters in_sag [dict get $packet in_sag]
    dict set parameters u_t $ut
    set corner [deck::setting SIGNOFF_CORNER]
    set params [file join $folder params.txt]
    model::write_parameters $params $parameters \
        "Generated by scripts/model.tcl from the block benches at corner $corner"

    # transistor record
    set records [measure::read_records [file join $folder record.txt]]
    set supply [lindex [measure::records_of $records supply] 0 0]
    lassign [lindex [measure::records_of $records signal] 0] start stop
    set table [measure::read_table [file join $folder record.dat]]
    set transistors [model::period [measure::column $table time] \
                         [measure::column $table v(event)] $supply $start $stop]

    # model with the controller, noise off as in the transistors
    set root [file dirname $::here]
    set image [modelsim::compile [file join $folder model_period.vvp] [list \
        [file join $root rtl chargecount_ctrl.sv] [file join $root model chargecount_model.sv] \
        [file join $root model chargecount_channel.sv] \
        [file join $root model period_tb.sv]]]
    set output [modelsim::run $image [list +params=$params +dark=$model::dark \
        +signal=$model::signal +signal_on=$start +stop=$stop +noise=0]]
    set events [lmap time [modelsim::times $output event] {
        if {$time < $start || $time >= $stop} continue
        set time
    }]
    set model [expr {1.0 / [measure::event_rate $events]}]

    # curve with noise
    set curve [file join $folder curve.csv]
    set run "model bench at $corner, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
    set output [exec tclsh [file join $::here curve.tcl] $params $run $curve 2>@1]
    foreach line [split $output "\n"] {
        if {![regexp {^\w+ = } $line]} {
            puts $line
        }
    }
    foreach name {inl_counts gain_fc} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "model: the curve printed no $name"
        }
        set curve_figures($name) $value
    }

    # figures
    dict for {name value} $parameters {
        puts "# $name $value"
    }
    puts "q_packet_fc = [format %.4f [expr {[dict get $parameters q_packet] * 1e15}]]"
    puts "q_per_signal_fc_per_na = [format %.5f [expr {[dict get $parameters q_per_signal] * 1e6}]]"
    puts "q_per_dark_fc_per_na = [format %.5f [expr {[dict get $parameters q_per_dark] * 1e6}]]"
    puts "t_comp_rise_ns = [format %.2f [expr {[dict get $parameters t_comp_rise] * 1e9}]]"
    puts "t_comp_fall_ns = [format %.2f [expr {[dict get $parameters t_comp_fall] * 1e9}]]"
    puts "t_pulse_ns = [format %.2f [expr {[dict get $parameters t_pulse] * 1e9}]]"
    puts "t_recovery_ns = [format %.2f [expr {[dict get $parameters t_recovery] * 1e9}]]"
    puts "tau_settle_ns = [format %.2f [expr {[dict get $parameters tau_settle] * 1e9}]]"
    puts "residual_pa = [format %.3f [expr {[dict get $core residual] * 1e12}]]"
    puts "cint_ff = [format %.3f [expr {[dict get $parameters c_int] * 1e15}]]"
    puts "in_sag_uv_per_na = [format %.2f [expr {[dict get $parameters in_sag] * 1e-3}]]"
    puts "copier_leak_pa = [format %.2f [expr {[dict get $packet leak] * 1e12}]]"
    puts "in_noise_uv = [format %.2f [expr {[dict get $noise in_rms] * 1e6}]]"
    puts "noise_packet_ac = [format %.2f [expr {[dict get $parameters noise_packet] * 1e18}]]"
    puts "noise_threshold_uv = [format %.2f [expr {[dict get $parameters noise_threshold] * 1e6}]]"
    puts "noise_dark_pa = [format %.3f [expr {[dict get $parameters noise_dark] * 1e12}]]"
    puts "transistor_period_us = [format %.4f [expr {$transistors * 1e6}]]"
    puts "model_period_us = [format %.4f [expr {$model * 1e6}]]"
    puts "period_error_pct = [format %.3f [expr {abs($model / $transistors - 1.0) * 100.0}]]"
    puts "curve_gain_fc = $curve_figures(gain_fc)"
    puts "inl_counts = $curve_figures(inl_counts)"
    puts "cpu_s = [format %.1f $seconds]"
}

measure::main [info script]
