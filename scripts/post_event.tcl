# Event path figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval event {}

# Widths of the high pulses of a waveform at LEVEL, rise to the next fall.
# A pulse cut off by the end of the record is left out.
proc event::widths {times values level} {
    set rises [measure::crossings $times $values $level rise]
    set falls [measure::crossings $times $values $level fall]
    set widths {}
    foreach rise $rises {
        set fall [first_after $falls $rise]
        if {$fall ne ""} {
            lappend widths [expr {$fall - $rise}]
        }
    }
    return $widths
}

# First time in the sorted list TIMES after TIME, or nothing.
proc event::first_after {times time} {
    foreach t $times {
        if {$t > $time} {
            return $t
        }
    }
    return {}
}

# Value of a waveform at TIME, interpolated between samples.
proc event::value_at {times values time} {
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    if {$time <= $previous_time} {
        return $previous
    }
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$t >= $time} {
            return [expr {$previous + ($v - $previous) * ($time - $previous_time) / double($t - $previous_time)}]
        }
        set previous_time $t
        set previous $v
    }
    return $previous
}

# Gap from the fall of OTHER through LEVEL to each rise of ONE through
# LEVEL. A rise while OTHER is still above LEVEL gives a negative gap (an
# overlap) to OTHER's next fall.
proc event::gaps {times one other level} {
    set rises [measure::crossings $times $one $level rise]
    set falls [measure::crossings $times $other $level fall]
    set gaps {}
    foreach rise $rises {
        if {[value_at $times $other $rise] <= $level} {
            set last {}
            foreach fall $falls {
                if {$fall > $rise} break
                set last $fall
            }
            # the other phase was never high before: no gap to measure
            if {$last eq ""} continue
            lappend gaps [expr {$rise - $last}]
        } else {
            set next [first_after $falls $rise]
            if {$next eq ""} {
                error "post_event: the phases overlap from [format %.4g $rise] s to the end"
            }
            lappend gaps [expr {$rise - $next}]
        }
    }
    return $gaps
}

# Delay to each crossing in ENDS from the last crossing in STARTS before it.
proc event::delays {starts ends} {
    set delays {}
    foreach end $ends {
        set last {}
        foreach start $starts {
            if {$start >= $end} break
            set last $start
        }
        if {$last ne ""} {
            lappend delays [expr {$end - $last}]
        }
    }
    return $delays
}

# Integral of a waveform from T0 to T1 by the trapezoidal rule.
proc event::integral {times values t0 t1} {
    if {$t1 <= $t0} {
        error "post_event: window ends before it starts"
    }
    set sum 0.0
    set previous_time {}
    foreach t $times v $values {
        if {$previous_time ne ""} {
            set start [expr {max($previous_time, $t0)}]
            set stop [expr {min($t, $t1)}]
            if {$stop > $start} {
                set slope [expr {($v - $previous) / double($t - $previous_time)}]
                set at_start [expr {$previous + $slope * ($start - $previous_time)}]
                set at_stop [expr {$previous + $slope * ($stop - $previous_time)}]
                set sum [expr {$sum + 0.5 * ($at_start + $at_stop) * ($stop - $start)}]
            }
        }
        set previous_time $t
        set previous $v
    }
    return $sum
}

# Largest excursion of a waveform beyond the rails 0 and SUPPLY, or 0.
proc event::excursion {values supply} {
    if {[llength $values] == 0} {
        error "post_event: no samples to find an excursion in"
    }
    set worst 0.0
    foreach v $values {
        set worst [expr {max($worst, $v - $supply, -$v)}]
    }
    return $worst
}

# Mean number of accepted time points that a dump adds: the points from
# BEFORE ahead of each trigger to AFTER behind it, less the points that
# the quiet window from IDLE_START to IDLE_STOP takes in the same span.
proc event::dump_points {times triggers idle_start idle_stop before after} {
    if {[llength $triggers] == 0} {
        error "post_event: no trigger to count the points of"
    }
    set quiet 0
    foreach t $times {
        if {$t >= $idle_start && $t < $idle_stop} {
            incr quiet
        }
    }
    if {$quiet == 0} {
        error "post_event: no time points in the quiet window"
    }
    set density [expr {$quiet / double($idle_stop - $idle_start)}]
    set total 0.0
    foreach trigger $triggers {
        set count 0
        foreach t $times {
            if {$t > $trigger - $before && $t <= $trigger + $after} {
                incr count
            }
        }
        set total [expr {$total + $count - $density * ($before + $after)}]
    }
    return [expr {$total / [llength $triggers]}]
}

# CPU seconds of the run from ngspice's rusage report in its log.
proc event::cpu_seconds {path} {
    if {![file readable $path]} {
        error "post_event: no run log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        error "post_event: $path reports no analysis time"
    }
    return $seconds
}

# Figures of one run of the event path bench
proc report {folder} {
    set records [measure::read_records [file join $folder steps.txt]]
    set supply [lindex [measure::records_of $records supply] 0 0]
    set threshold [lindex [measure::records_of $records threshold] 0 0]
    set half [expr {0.5 * $supply}]
    set table [measure::read_table [file join $folder event.dat]]
    set times [measure::column $table time]
    set out [measure::column $table v(out)]
    set comp [measure::column $table v(comp)]
    set phi_d [measure::column $table v(phi_d)]
    set phi_a [measure::column $table v(phi_a)]
    set events [measure::column $table v(event)]
    set comparator [measure::column $table comparator_current]
    set monostable [measure::column $table monostable_current]
    set current [lmap a $comparator b $monostable {expr {$a + $b}}]
    puts "post_event: [llength $times] samples at $supply V"

    # charge per event at each DC step and from the rate slopes
    set slopes [measure::rate_slopes [measure::records_of $records step] $times $events $supply]
    measure::print_charges $slopes
    puts "slope_error_pct = [format %.4f [dict get $slopes error_pct]]"
    set high [lindex [lsort -real [dict keys [dict get $slopes rates]]] end]

    # pulse, event and phase timing over the whole record
    set pulses [event::widths $times $phi_d $half]
    set flags [event::widths $times $events $half]
    if {[llength $pulses] == 0 || [llength $flags] == 0} {
        error "post_event: no whole dump pulse or EVENT in the record"
    }
    puts "pulse_ns = [format %.2f [expr {[tcl::mathfunc::min {*}$pulses] * 1e9}]]"
    puts "pulse_max_ns = [format %.2f [expr {[tcl::mathfunc::max {*}$pulses] * 1e9}]]"
    puts "event_ns = [format %.2f [expr {[tcl::mathfunc::min {*}$flags] * 1e9}]]"
    set gaps [concat [event::gaps $times $phi_d $phi_a 0.3] [event::gaps $times $phi_a $phi_d 0.3]]
    if {[llength $gaps] == 0} {
        error "post_event: no phase edges to measure"
    }
    puts "nonoverlap_ns = [format %.3f [expr {[tcl::mathfunc::min {*}$gaps] * 1e9}]]"

    # comparator fall delay: OUT falling through VTH to COMP at half supply
    set out_down [measure::crossings $times $out $threshold fall]
    set comp_down [measure::crossings $times $comp $half fall]
    set fall_delays [event::delays $out_down $comp_down]
    if {[llength $fall_delays] == 0} {
        error "post_event: the comparator never followed OUT down"
    }
    set fall_worst [tcl::mathfunc::max {*}$fall_delays]
    puts "comp_fall_ns = [format %.2f [expr {$fall_worst * 1e9}]]"

    # overload: rate, and the wait from the end of one dump to the next
    # trigger while the comparator stays high
    lassign [lindex [measure::records_of $records overload] 0] start stop
    set found [measure::events_between $times $events $supply $start $stop]
    puts "overload_rate_khz = [format %.2f [expr {[measure::event_rate $found] / 1e3}]]"
    set waits {}
    set d_down [measure::crossings $times $phi_d $half fall]
    set a_down [measure::crossings $times $phi_a $half fall]
    foreach end $d_down {
        if {$end < $start || $end > $stop} continue
        foreach next $a_down {
            if {$next <= $end} continue
            set stayed 1
            foreach fall $comp_down {
                if {$fall > $end && $fall < $next} {
                    set stayed 0
                }
            }
            if {$stayed} {
                lappend waits [expr {$next - $end}]
            }
            break
        }
    }
    if {[llength $waits] == 0} {
        error "post_event: no trigger again while the comparator stayed high"
    }
    set recovery [tcl::mathfunc::min {*}$waits]
    puts "recovery_ns = [format %.2f [expr {$recovery * 1e9}]]"
    puts "recovery_margin_ns = [format %.2f [expr {($recovery - $fall_worst) * 1e9}]]"

    # supply of the event path: idle, and charge per event at the top step
    lassign [lindex [measure::records_of $records idle] 0] idle_start idle_stop
    set idle [expr {[event::integral $times $current $idle_start $idle_stop] / ($idle_stop - $idle_start)}]
    puts "idle_na = [format %.3f [expr {$idle * 1e9}]]"
    set found [lrange [dict get $slopes events $high] 1 end]
    set first [lindex $found 0]
    set last [lindex $found end]
    set charge [expr {[event::integral $times $current $first $last] - $idle * ($last - $first)}]
    puts "supply_charge_pc = [format %.4f [expr {$charge / ([llength $found] - 1) * 1e12}]]"
    set average [expr {[event::integral $times $monostable $first $last] / ($last - $first)}]
    puts "monostable_na = [format %.3f [expr {$average * 1e9}]]"

    # COMP beyond the rails, kicked by the gate it drives
    puts "comp_excursion_mv = [format %.2f [expr {[event::excursion $comp $supply] * 1e3}]]"

    # solver points per dump, triggers in the DC steps only
    set triggers {}
    foreach step [measure::records_of $records step] {
        lassign $step step_start step_stop
        foreach fall $a_down {
            if {$fall > $step_start && $fall < $step_stop} {
                lappend triggers $fall
            }
        }
    }
    puts "dump_points = [format %.0f [event::dump_points $times $triggers $idle_start $idle_stop 100e-9 1.4e-6]]"

    puts "cpu_s = [format %.1f [event::cpu_seconds [file join $folder run.log]]]"
}

measure::main [info script]
