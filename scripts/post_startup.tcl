# Start-up time to acquisition

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Nominal packet and Cint, enough to tell 120 pA from more
set cint 100e-15
set packet 15e-15
set net_limit 120e-12

# READY's rise, printed only when the net input current over the first
# 10 us of acquisition is within the limit
proc report {folder} {
    global cint packet net_limit
    set records [measure::read_records [file join $folder startup.txt]]
    set supply [lindex [measure::records_of $records supply] 0 0]
    set table [measure::read_table [file join $folder ready.dat]]
    set names [dict keys $table]
    if {[llength $names] != 4} {
        error "post_startup: ready.dat needs time, READY, OUT and EVENT"
    }
    lassign $names time_name ready_name out_name event_name
    set times [measure::column $table $time_name]
    set ready [measure::column $table $ready_name]
    set out [measure::column $table $out_name]
    set event [measure::column $table $event_name]

    set rises [measure::crossings $times $ready [expr {0.5 * $supply}] rise]
    if {[llength $rises] == 0} {
        error "post_startup: READY never rises"
    }
    set start [expr {[lindex $rises 0] + 0.5e-6}]
    set stop [expr {$start + 10e-6}]
    if {$stop > [lindex $times end]} {
        error "post_startup: the run ends before 10 us of acquisition"
    }

    # net current from OUT's change and the packets dumped meanwhile
    set out_start [sample $times $out $start]
    set out_stop [sample $times $out $stop]
    set dumps [llength [measure::events_between $times $event $supply $start $stop]]
    set net [expr {(($out_stop - $out_start) * $cint + $dumps * $packet) / ($stop - $start)}]
    puts "acquisition_net_pa = [format %.3f [expr {$net * 1e12}]]"
    if {abs($net) <= $net_limit} {
        puts "startup_us = [format %.3f [expr {[lindex $rises 0] * 1e6}]]"
    } else {
        puts stderr "post_startup: the net current in acquisition is [format %.1f [expr {$net * 1e12}]] pA, so no start-up time"
    }
}

# Value of a waveform at a time, interpolated
proc sample {times values at} {
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previous_time} {
                return $value
            }
            return [expr {$previous + ($value - $previous) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    error "post_startup: no sample at $at s"
}

measure::main [info script]
