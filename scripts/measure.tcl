# Waveform measurements

package require Tcl 8.6

namespace eval measure {}

# Read a wrdata table written with wr_vecnames and wr_singlescale.
# A complex vector takes two columns of the same name: its imaginary
# part is returned under NAME.im.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 2} {
        error "measure: $path has no data"
    }

    # name the columns
    set names {}
    foreach name [lindex $lines 0] {
        if {[llength $names] > 0 && [lindex $names end] eq $name} {
            lappend names $name.im
        } else {
            lappend names $name
        }
    }
    foreach name $names {
        dict set table $name {}
    }

    # read the rows
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "measure: $path line $row has [llength $line] fields, not [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "measure: $path line $row: '$value' is no number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# Return the column NAME of a table, failing when it is missing.
proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Times at which V crosses LEVEL on the given edge (rise or fall),
# interpolated between samples.
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not $edge"
    }
    if {[llength $times] != [llength $values]} {
        error "measure: times and values differ in length"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous > $level && $value <= $level}]
        if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
            set share [expr {($level - $previous) / double($value - $previous)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# Largest magnitude of a list of numbers.
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: no values to pick the worst of"
    }
    set worst 0.0
    foreach value $values {
        if {abs($value) > $worst} {
            set worst [expr {abs(double($value))}]
        }
    }
    return $worst
}

# Least-squares slope of y against x.
proc measure::slope {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "measure: a slope needs two or more points in pairs"
    }
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + $x / double($count)}]
        set mean_y [expr {$mean_y + $y / double($count)}]
    }
    set sum_xy 0.0
    set sum_xx 0.0
    foreach x $xs y $ys {
        set sum_xy [expr {$sum_xy + ($x - $mean_x) * ($y - $mean_y)}]
        set sum_xx [expr {$sum_xx + ($x - $mean_x) ** 2}]
    }
    if {$sum_xx == 0.0} {
        error "measure: all x are equal"
    }
    return [expr {$sum_xy / $sum_xx}]
}

# Loop gain from Middlebrook's double injection: TV from the voltage
# injection, TI from the current injection, each as {re im}.
proc measure::middlebrook {tv ti} {
    lassign $tv a b
    lassign $ti c d
    # numerator TV*TI - 1, denominator TV + TI + 2
    set num_re [expr {$a * $c - $b * $d - 1.0}]
    set num_im [expr {$a * $d + $b * $c}]
    set den_re [expr {$a + $c + 2.0}]
    set den_im [expr {$b + $d}]
    set den [expr {$den_re ** 2 + $den_im ** 2}]
    if {$den == 0.0} {
        error "measure: Middlebrook denominator is zero"
    }
    return [list [expr {($num_re * $den_re + $num_im * $den_im) / $den}] \
                 [expr {($num_im * $den_re - $num_re * $den_im) / $den}]]
}

# Phase margin of a loop gain T given as frequency, real and imaginary
# lists, with T's sign that of a negative-feedback loop: its phase at the
# lowest frequency lies between -135 and +45 degrees (a real gain or an
# integrator). Returns a dict of margin_deg and unity_hz at the first
# fall through |T| = 1.
proc measure::phase_margin {frequencies re im} {
    if {[llength $frequencies] < 2 || [llength $re] != [llength $frequencies]
            || [llength $im] != [llength $frequencies]} {
        error "measure: loop gain lists are empty or differ in length"
    }
    set pi [expr {acos(-1.0)}]
    set previous_phase [expr {atan2([lindex $im 0], [lindex $re 0]) * 180.0 / $pi}]
    if {$previous_phase < -135.0 || $previous_phase > 45.0} {
        error "measure: loop gain at the lowest frequency has phase $previous_phase, not that of negative feedback"
    }
    set previous_db {}
    set previous_f {}
    set unwrap 0.0
    foreach f $frequencies x $re y $im {
        set magnitude [expr {hypot($x, $y)}]
        if {$magnitude == 0.0} {
            error "measure: loop gain is zero at $f Hz"
        }
        set db [expr {20.0 * log10($magnitude)}]

        # unwrap the phase
        set phase [expr {atan2($y, $x) * 180.0 / $pi + $unwrap}]
        while {$phase - $previous_phase > 180.0} {
            set phase [expr {$phase - 360.0}]
            set unwrap [expr {$unwrap - 360.0}]
        }
        while {$phase - $previous_phase < -180.0} {
            set phase [expr {$phase + 360.0}]
            set unwrap [expr {$unwrap + 360.0}]
        }

        # interpolate at the unity crossing, in log frequency
        if {$previous_db ne {} && $previous_db > 0.0 && $db <= 0.0} {
            set share [expr {$previous_db / ($previous_db - $db)}]
            set log_f [expr {log10($previous_f) + $share * (log10($f) - log10($previous_f))}]
            set crossing_phase [expr {$previous_phase + $share * ($phase - $previous_phase)}]
            return [dict create margin_deg [expr {180.0 + $crossing_phase}] \
                        unity_hz [expr {10.0 ** $log_f}]]
        }
        set previous_db $db
        set previous_phase $phase
        set previous_f $f
    }
    error "measure: loop gain never falls through unity"
}

# Read the time and current pairs of a PWL source from a deck include,
# in which one source holds a PWL( ... ) list over continuation lines.
proc measure::read_pwl {path} {
    if {![file readable $path]} {
        error "measure: no PWL file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase {pwl\s*\(([^)]*)\)} $text -> body]} {
        error "measure: $path holds no PWL list"
    }
    set numbers {}
    foreach line [split $body "\n"] {
        set line [string trimleft $line "+ \t"]
        foreach word $line {
            if {![string is double -strict $word]} {
                error "measure: $path: '$word' is no number"
            }
            lappend numbers $word
        }
    }
    if {[llength $numbers] < 4 || [llength $numbers] % 2} {
        error "measure: $path has an odd or short PWL list"
    }
    set previous -Inf
    foreach {time current} $numbers {
        if {$time <= $previous} {
            error "measure: $path: PWL time $time does not increase"
        }
        set previous $time
    }
    return $numbers
}

# Charge of a PWL current (pairs of time and current) between T0 and T1.
proc measure::pwl_charge {pairs t0 t1} {
    if {$t1 < $t0} {
        error "measure: window ends before it starts"
    }
    set charge 0.0
    set previous_time {}
    foreach {time current} $pairs {
        if {$previous_time ne {}} {
            set start [expr {max($previous_time, $t0)}]
            set stop [expr {min($time, $t1)}]
            if {$stop > $start && $time > $previous_time} {
                set slope [expr {($current - $previous_current) / ($time - $previous_time)}]
                set at_start [expr {$previous_current + $slope * ($start - $previous_time)}]
                set at_stop [expr {$previous_current + $slope * ($stop - $previous_time)}]
                set charge [expr {$charge + 0.5 * ($at_start + $at_stop) * ($stop - $start)}]
            }
        }
        set previous_time $time
        set previous_current $current
    }
    return $charge
}

# Count errors of frames: each frame's count against its charge over the
# charge per event, which is the record's total charge over total count.
# Returns a dict of errors (one a frame) and charge_per_event.
proc measure::frame_errors {counts charges} {
    if {[llength $counts] == 0 || [llength $counts] != [llength $charges]} {
        error "measure: frame counts and charges differ in number"
    }
    set total_count 0
    set total_charge 0.0
    foreach count $counts charge $charges {
        if {![string is integer -strict $count] || $count < 0} {
            error "measure: frame count '$count' is no count"
        }
        incr total_count $count
        set total_charge [expr {$total_charge + $charge}]
    }
    if {$total_count == 0 || $total_charge <= 0.0} {
        error "measure: no events or no charge in the record"
    }
    set per_event [expr {$total_charge / $total_count}]
    set errors {}
    foreach count $counts charge $charges {
        lappend errors [expr {$count - $charge / $per_event}]
    }
    return [dict create errors $errors charge_per_event $per_event]
}

# Value of a bus from bit levels (least significant first) against half
# the supply.
proc measure::bus_value {levels supply} {
    set value 0
    set weight 1
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "measure: bus level '$level' is no number"
        }
        if {$level > 0.9 * $supply || $level < 0.1 * $supply} {
            if {$level > 0.5 * $supply} {
                incr value $weight
            }
        } else {
            error "measure: bus level $level V is neither 0 nor 1 at $supply V"
        }
        set weight [expr {$weight * 2}]
    }
    return $value
}

# Read a file of records that a deck wrote with echo, one record a line:
# a keyword and its numbers. Returns a list of {keyword numbers}.
proc measure::read_records {path} {
    if {![file readable $path]} {
        error "measure: no record file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set records {}
    set row 0
    foreach line $lines {
        incr row
        set line [string trim $line]
        if {$line eq ""} continue
        set numbers [lrange $line 1 end]
        foreach value $numbers {
            if {![string is double -strict $value]} {
                error "measure: $path line $row: '$value' is no number"
            }
        }
        lappend records [list [lindex $line 0] $numbers]
    }
    if {[llength $records] == 0} {
        error "measure: $path holds no records"
    }
    return $records
}

# Numbers of the records of one keyword, failing when there is none.
proc measure::records_of {records keyword} {
    set found {}
    foreach record $records {
        if {[lindex $record 0] eq $keyword} {
            lappend found [lindex $record 1]
        }
    }
    if {[llength $found] == 0} {
        error "measure: no '$keyword' record"
    }
    return $found
}

# Numbers of the one record of KEYWORD, which must hold COUNT of them.
proc measure::single_record {records keyword count} {
    set found [records_of $records $keyword]
    if {[llength $found] != 1} {
        error "measure: [llength $found] '$keyword' records, not one"
    }
    set numbers [lindex $found 0]
    if {[llength $numbers] != $count} {
        error "measure: '$keyword' needs $count numbers, not [llength $numbers]"
    }
    return $numbers
}

# Events (rising edges at half the supply) of a waveform between T0 and T1.
proc measure::events_between {times values supply t0 t1} {
    set found {}
    foreach time [crossings $times $values [expr {0.5 * $supply}] rise] {
        if {$time >= $t0 && $time < $t1} {
            lappend found $time
        }
    }
    return $found
}

# Event rate over a window, from the second event on, so that the
# residue left on Cint by the previous step does not count.
proc measure::event_rate {events} {
    if {[llength $events] < 3} {
        error "measure: a rate needs three or more events, not [llength $events]"
    }
    set used [lrange $events 1 end]
    return [expr {([llength $used] - 1) / ([lindex $used end] - [lindex $used 0])}]
}

# Charge per event of three DC steps from their event rates, and the
# charge per event from the rate slope over the upper two steps against
# the lower two. STEPS is a list of {start stop current}. Returns a dict
# of rates and events (each keyed by current), lower, upper and error_pct.
proc measure::rate_slopes {steps times levels supply} {
    set rates [dict create]
    set found [dict create]
    foreach step $steps {
        lassign $step start stop current
        set events [events_between $times $levels $supply $start $stop]
        dict set rates $current [event_rate $events]
        dict set found $current $events
    }
    set currents [lsort -real [dict keys $rates]]
    if {[llength $currents] != 3} {
        error "measure: three DC steps are needed, not [llength $currents]"
    }
    lassign $currents low middle high
    set lower [expr {($middle - $low) / ([dict get $rates $middle] - [dict get $rates $low])}]
    set upper [expr {($high - $middle) / ([dict get $rates $high] - [dict get $rates $middle])}]
    return [dict create rates $rates events $found lower $lower upper $upper \
                error_pct [expr {abs($upper / $lower - 1.0) * 100.0}]]
}

# Print the charge per event of each step of a rate_slopes result
proc measure::print_charges {slopes} {
    dict for {current rate} [dict get $slopes rates] {
        set label [string map {. p} [format %g [expr {$current * 1e9}]]]
        puts "charge_fc_${label}na = [format %.4f [expr {$current / $rate * 1e15}]]"
    }
}

# Slope of a waveform over the longest stretch of a window free of
# events, leaving SETTLE seconds after the window's start and after each
# event. Returns a dict of slope and seconds (the stretch's length).
proc measure::quiet_slope {times values events t0 t1 settle} {
    set starts [list [expr {$t0 + $settle}]]
    set stops {}
    foreach event $events {
        if {$event > $t0 && $event < $t1} {
            lappend stops [expr {$event - 0.5e-6}]
            lappend starts [expr {$event + $settle}]
        }
    }
    lappend stops $t1
    set best_start {}
    set best 0.0
    foreach start $starts stop $stops {
        if {$stop - $start > $best} {
            set best [expr {$stop - $start}]
            set best_start $start
        }
    }
    if {$best_start eq ""} {
        error "measure: no quiet stretch between $t0 and $t1"
    }
    set xs {}
    set ys {}
    foreach time $times value $values {
        if {$time >= $best_start && $time <= $best_start + $best} {
            lappend xs $time
            lappend ys $value
        }
    }
    if {[llength $xs] < 5} {
        error "measure: only [llength $xs] samples between $best_start and [expr {$best_start + $best}]"
    }
    return [dict create slope [slope $xs $ys] seconds $best]
}

# Run a post-script's report on the run folder that signoff names, when
# SCRIPT is the one tclsh was started with. Command-line words go to the
# report one by one, or as one list with ARGUMENTS set to list. Any error
# exits 1, so that a measurement that fails never reads as a pass.
proc measure::main {script {arguments words}} {
    global argv0 argv env
    if {![info exists argv0] || [file normalize $argv0] ne [file normalize $script]} {
        return
    }
    set name [file rootname [file tail $script]]
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "$name: SIGNOFF_DIR is not set"
        exit 1
    }
    set words [expr {$arguments eq "list" ? [list $argv] : $argv}]
    if {[catch {uplevel #0 [list report $env(SIGNOFF_DIR) {*}$words]} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}
