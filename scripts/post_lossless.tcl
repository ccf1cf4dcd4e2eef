# Lossless reset from event rates

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Charge per event at each DC step, the slope error and the frame count
proc report {folder} {
    set records [measure::read_records [file join $folder steps.txt]]
    set supply [lindex [measure::records_of $records supply] 0 0]
    set table [measure::read_table [file join $folder event.dat]]
    set times [measure::column $table time]
    set levels [lindex [dict keys $table] 1]
    set levels [measure::column $table $levels]

    # rate and apparent charge per event of each step
    set rates [dict create]
    foreach step [measure::records_of $records step] {
        lassign $step start stop current
        set events [measure::events_between $times $levels $supply $start $stop]
        set rate [measure::event_rate $events]
        dict set rates $current $rate
        set label [string map {. p} [format %g [expr {$current * 1e9}]]]
        puts "charge_fc_${label}na = [format %.4f [expr {$current / $rate * 1e15}]]"
    }
    set currents [lsort -real [dict keys $rates]]
    if {[llength $currents] != 3} {
        error "post_lossless: three steps are needed, not [llength $currents]"
    }
    lassign $currents low middle high

    # charge per event from the rate slopes
    set lower [expr {($middle - $low) / ([dict get $rates $middle] - [dict get $rates $low])}]
    set upper [expr {($high - $middle) / ([dict get $rates $high] - [dict get $rates $middle])}]
    puts "slope_charge_low_fc = [format %.4f [expr {$lower * 1e15}]]"
    puts "slope_charge_high_fc = [format %.4f [expr {$upper * 1e15}]]"
    puts "slope_error_pct = [format %.4f [expr {abs($upper / $lower - 1.0) * 100.0}]]"

    # frame at the middle step: its count against its events' charge
    set frame [lindex [measure::records_of $records frame] 0]
    if {[llength $frame] != 12} {
        error "post_lossless: a frame record needs start, stop and ten bits"
    }
    lassign $frame start stop
    set count [measure::bus_value [lrange $frame 2 end] $supply]
    set expected [expr {[dict get $rates $middle] * ($stop - $start)}]
    puts "frame_count = $count"
    puts "frame_expected = [format %.3f $expected]"
    puts "count_error = [format %.4f [expr {abs($count - $expected)}]]"
}

measure::main [info script]
