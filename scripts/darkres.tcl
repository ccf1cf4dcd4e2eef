# Dark residual and frozen noise

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here deck.tcl]

# Net input current from the slopes of OUT at two known test currents,
# between the dumps where there are any
proc residual {folder} {
    set records [measure::read_records [file join $folder tests.txt]]
    set supply [lindex [measure::records_of $records supply] 0 0]
    set table [measure::read_table [file join $folder out.dat]]
    set times [measure::column $table time]
    set names [dict keys $table]
    if {[llength $names] ni {2 3}} {
        error "darkres: out.dat needs time, OUT and, where the core dumps, EVENT"
    }
    set out [measure::column $table [lindex $names 1]]
    set events {}
    if {[llength $names] == 3} {
        set event [measure::column $table [lindex $names 2]]
        set events [measure::crossings $times $event [expr {0.5 * $supply}] rise]
    }

    set windows [measure::records_of $records test]
    if {[llength $windows] != 2} {
        error "darkres: two test windows are needed"
    }
    set slopes {}
    set currents {}
    foreach window $windows {
        lassign $window start stop current
        set fit [measure::quiet_slope $times $out $events $start $stop 2e-6]
        if {[dict get $fit seconds] < 5e-6} {
            error "darkres: the quiet stretch from $start is only [dict get $fit seconds] s"
        }
        lappend slopes [dict get $fit slope]
        lappend currents $current
    }
    lassign $slopes slope_a slope_b
    lassign $currents current_a current_b
    if {$slope_b == $slope_a} {
        error "darkres: the two test currents give one slope"
    }
    set capacitance [expr {($current_b - $current_a) / ($slope_b - $slope_a)}]
    if {$capacitance <= 0} {
        error "darkres: OUT moves against the test current"
    }
    set net [expr {$slope_a * $capacitance - $current_a}]
    return [dict create capacitance $capacitance residual $net]
}

# Return the one record of KEYWORD, which must hold COUNT positive numbers
proc positive_record {records keyword count} {
    set numbers [measure::single_record $records $keyword $count]
    foreach value $numbers {
        if {$value <= 0} {
            error "darkres: '$keyword' holds $value, not a positive number"
        }
    }
    return $numbers
}

# Current noise that the write switch freezes in the copier: the gate's
# noise at the end of the write times the copier's transconductance
proc frozen_noise {folder} {
    set records [measure::read_records [file join $folder noise.txt]]
    lassign [positive_record $records copier 2] current gm
    set gate [positive_record $records gate_rms 1]

    # reject a switch whose noise model misses kT/C
    set check [positive_record $records check_rms 1]
    set ideal [positive_record $records check_ktc 1]
    set ratio [expr {$check / $ideal}]
    if {$ratio < 0.9 || $ratio > 1.1} {
        error "darkres: kT/C check reads [format %.3f $ratio] of sqrt(kT/C)"
    }
    return [dict create current $current gm $gm gate $gate check_ratio $ratio \
                noise [expr {$gm * $gate}]]
}

# Print the residual, the frozen noise and what a calibration leaves
proc figures {folder} {
    set found [residual $folder]
    set net [dict get $found residual]
    set noise [frozen_noise $folder]
    set sigma [dict get $noise noise]
    puts "cint_ff = [format %.3f [expr {[dict get $found capacitance] * 1e15}]]"
    puts "residual_signed_pa = [format %.3f [expr {$net * 1e12}]]"
    puts "residual_pa = [format %.3f [expr {abs($net) * 1e12}]]"
    puts "copier_nut_mv = [format %.2f [expr {[dict get $noise current] / [dict get $noise gm] * 1e3}]]"
    puts "check_ktc_ratio = [format %.3f [dict get $noise check_ratio]]"
    puts "gate_noise_uv = [format %.2f [expr {[dict get $noise gate] * 1e6}]]"
    puts "noise_rms_pa = [format %.2f [expr {$sigma * 1e12}]]"
    puts "noise_3sigma_pa = [format %.2f [expr {3 * $sigma * 1e12}]]"
    puts "calibration_pa = [format %.2f [expr {(abs($net) + 3 * $sigma) * 1e12}]]"
}

# Run the noise and transient decks, then print the figures
proc report {folder} {
    set root [file dirname $::here]
    set header [deck::setting SIGNOFF_HEADER]
    set netlist [deck::setting SIGNOFF_NETLIST]
    set seconds 0.0
    foreach bench {darkres_noise darkres} {
        set deck [file join $folder $bench.sp]
        set text [deck::compose [file join $root benches $bench.sp] $header $netlist $root $folder]
        set channel [open $deck w]
        puts $channel $text
        close $channel
        set output [deck::simulate $deck $folder]
        set seconds [expr {$seconds + [deck::analysis_seconds $output]}]
    }
    figures $folder
    puts "cpu_s = [format %.1f $seconds]"
}

measure::main [info script]
