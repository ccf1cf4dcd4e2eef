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

    # charge per event of each step and from the rate slopes
    set slopes [measure::rate_slopes [measure::records_of $records step] $times $levels $supply]
    measure::print_charges $slopes
    puts "slope_charge_low_fc = [format %.4f [expr {[dict get $slopes lower] * 1e15}]]"
    puts "slope_charge_high_fc = [format %.4f [expr {[dict get $slopes upper] * 1e15}]]"
    puts "slope_error_pct = [format %.4f [dict get $slopes error_pct]]"
    set middle [lindex [lsort -real [dict keys [dict get $slopes rates]]] 1]

    # frame at the middle step: its count against its events' charge
    set frame [lindex [measure::records_of $records frame] 0]
    if {[llength $frame] != 12} {
        error "post_lossless: a frame record needs start, stop and ten bits"
    }
    lassign $frame start stop
    set count [measure::bus_value [lrange $frame 2 end] $supply]
    set expected [expr {[dict get $slopes rates $middle] * ($stop - $start)}]
    puts "frame_count = $count"
    puts "frame_expected = [format %.3f $expected]"
    puts "count_error = [format %.4f [expr {abs($count - $expected)}]]"
}

measure::main [info script]
