# Dark residual from two test currents

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Net input current from the slopes of OUT at two known test currents
proc report {folder} {
    set records [measure::read_records [file join $folder tests.txt]]
    set supply [lindex [measure::records_of $records supply] 0 0]
    set table [measure::read_table [file join $folder out.dat]]
    set times [measure::column $table time]
    set names [dict keys $table]
    if {[llength $names] != 3} {
        error "post_darkres: out.dat needs time, OUT and EVENT"
    }
    set out [measure::column $table [lindex $names 1]]
    set event [measure::column $table [lindex $names 2]]
    set events [measure::crossings $times $event [expr {0.5 * $supply}] rise]

    set windows [measure::records_of $records test]
    if {[llength $windows] != 2} {
        error "post_darkres: two test windows are needed"
    }
    set slopes {}
    set currents {}
    foreach window $windows {
        lassign $window start stop current
        set fit [measure::quiet_slope $times $out $events $start $stop 2e-6]
        if {[dict get $fit seconds] < 5e-6} {
            error "post_darkres: the quiet stretch from $start is only [dict get $fit seconds] s"
        }
        lappend slopes [dict get $fit slope]
        lappend currents $current
    }
    lassign $slopes slope_a slope_b
    lassign $currents current_a current_b
    if {$slope_b == $slope_a} {
        error "post_darkres: the two test currents give one slope"
    }
    set capacitance [expr {($current_b - $current_a) / ($slope_b - $slope_a)}]
    if {$capacitance <= 0} {
        error "post_darkres: OUT moves against the test current"
    }
    set residual [expr {$slope_a * $capacitance - $current_a}]
    puts "cint_ff = [format %.3f [expr {$capacitance * 1e15}]]"
    puts "residual_signed_pa = [format %.3f [expr {$residual * 1e12}]]"
    puts "residual_pa = [format %.3f [expr {abs($residual) * 1e12}]]"
}

measure::main [info script]
