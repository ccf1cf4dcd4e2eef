# Frames at 0.5, 2 and 5 nA

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here deck.tcl]

# Records: label, signal current and packets of the frame
set records {
    {0p5na 0.5e-9 tests/cases/frames_packets_0p5na.inc}
    {2na 2e-9 tests/cases/frames_packets_2na.inc}
    {5na 5e-9 tests/cases/frames_packets_5na.inc}
}
set power_record 5na

# Count, packet charge, power and READY time of one record's frame
proc frame {folder packets} {
    set records [measure::read_records [file join $folder counts.txt]]
    set supply [measure::single_record $records supply 1]
    if {$supply <= 0} {
        error "frames: supply $supply is not positive"
    }
    set frame [measure::single_record $records frame 12]
    lassign $frame start stop
    set count [measure::bus_value [lrange $frame 2 end] $supply]
    set charge [measure::pwl_charge [measure::read_pwl $packets] $start $stop]

    # the rails' sources deliver current, so their currents read negative
    lassign [measure::single_record $records rails 4] vdd ivdd vsw ivsw
    set power [expr {-($vdd * $ivdd + $vsw * $ivsw)}]

    set ready [measure::single_record $records ready 1]
    return [dict create count $count charge $charge power $power ready $ready]
}

# Print each frame against its charge, the worst count error, and the
# power of the record named POWER_LABEL. RECORDS is a list of
# {label current packets folder}.
proc figures {records power_label} {
    set counts {}
    set charges {}
    set found [dict create]
    foreach record $records {
        lassign $record label current packets folder
        set result [frame $folder $packets]
        dict set found $label $result
        lappend counts [dict get $result count]
        lappend charges [dict get $result charge]
    }
    if {![dict exists $found $power_label]} {
        error "frames: no record $power_label for the power"
    }

    set result [measure::frame_errors $counts $charges]
    foreach record $records error [dict get $result errors] {
        set label [lindex $record 0]
        set count [dict get $found $label count]
        puts "count_$label = $count"
        puts "expected_$label = [format %.3f [expr {$count - $error}]]"
        puts "ready_us_$label = [format %.2f [expr {[dict get $found $label ready] * 1e6}]]"
        puts "power_uw_$label = [format %.4f [expr {[dict get $found $label power] * 1e6}]]"
    }
    puts "charge_per_event_fc = [format %.4f [expr {[dict get $result charge_per_event] * 1e15}]]"
    puts "count_error = [format %.4f [measure::worst [dict get $result errors]]]"
    puts "power_uw = [format %.4f [expr {[dict get $found $power_label power] * 1e6}]]"
}

# Write one deck a record in its own folder, run them side by side, then
# print the figures and each record's CPU and wall seconds
proc report {folder} {
    global records power_record
    set root [file dirname $::here]
    set header [deck::setting SIGNOFF_HEADER]
    set netlist [deck::setting SIGNOFF_NETLIST]

    # compose the decks
    set decks {}
    set runs {}
    foreach record $records {
        lassign $record label current packets
        set run [file join $folder $label]
        file mkdir $run
        set template [file join $run template.sp]
        set channel [open $template w]
        puts $channel "* Frame at [format %g [expr {$current * 1e9}]] nA"
        puts $channel ".include benches/frames.sp"
        puts $channel ".include $packets"
        close $channel
        set deck [file join $run frames_$label.sp]
        set channel [open $deck w]
        puts $channel [deck::compose $template $header $netlist $root $run]
        close $channel
        lappend decks $deck
        lappend runs [list $label $current [file join $root $packets] $run]
    }

    # run them together
    set results [deck::simulate_together $decks]
    figures $runs $power_record
    foreach record $records {
        set label [lindex $record 0]
        set result [dict get $results frames_$label]
        puts "cpu_s_$label = [format %.1f [deck::analysis_seconds [dict get $result output]]]"
        puts "wall_s_$label = [format %.1f [dict get $result wall]]"
    }
}

measure::main [info script]
