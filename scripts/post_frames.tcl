# Frame counts against packet charge

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Count error of each frame of counts.txt against the packets' charge
proc report {folder packets} {
    set records [measure::read_records [file join $folder counts.txt]]
    set supply [lindex [measure::records_of $records supply] 0 0]
    set pairs [measure::read_pwl $packets]

    set counts {}
    set charges {}
    foreach frame [measure::records_of $records frame] {
        if {[llength $frame] != 12} {
            error "post_frames: a frame record needs start, stop and ten bits"
        }
        lassign $frame start stop
        lappend counts [measure::bus_value [lrange $frame 2 end] $supply]
        lappend charges [measure::pwl_charge $pairs $start $stop]
    }

    set result [measure::frame_errors $counts $charges]
    set index 0
    foreach count $counts charge $charges error [dict get $result errors] {
        incr index
        puts "count_frame$index = $count"
        puts "expected_frame$index = [format %.3f [expr {$count - $error}]]"
    }
    puts "charge_per_event_fc = [format %.4f [expr {[dict get $result charge_per_event] * 1e15}]]"
    puts "count_error = [format %.4f [measure::worst [dict get $result errors]]]"
}

measure::main [info script]
