# Tests of the model bench's measurements

package require tcltest 2.5
namespace import tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

# Load the model bench's procedures without running it
set argv0 none
source [file join $root scripts model.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Sample a waveform every STEP seconds from 0 to STOP
proc waveform {stop step body} {
    set times {}
    set values {}
    for {set index 0} {$index * $step <= $stop + 1e-15} {incr index} {
        set t [expr {$index * $step}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

# a dump pulse from 2.0 to 2.4 us
lassign [waveform 10e-6 5e-9 {expr {$t >= 2.0e-6 && $t < 2.4e-6 ? 1.2 : 0.0}}] times phi_d

test modelbench-1 {a straight packet line gives its charge at zero and its slope} -body {
    set found [model::packet_fit {0.5e-9 15.1e-15 2e-9 15.4e-15 5e-9 16.0e-15}]
    list [near [dict get $found q_packet] 15.0e-15 1e-20] \
        [near [dict get $found q_per_signal] 2e-7 1e-11]
} -result {1 1}

test modelbench-2 {the packet fit takes the currents in any order} -body {
    set found [model::packet_fit {5e-9 16.0e-15 0.5e-9 15.1e-15 2e-9 15.4e-15}]
    near [dict get $found q_per_signal] 2e-7 1e-11
} -result 1

test modelbench-3 {a packet fit with one current fails} -body {
    model::packet_fit {2e-9 15.4e-15}
} -returnCodes error -match glob -result {*two currents*}

test modelbench-4 {a garbled charge fails the packet fit} -body {
    model::packet_fit {0.5e-9 15.1e-15 2e-9 nan? 5e-9 16.0e-15}
} -returnCodes error -match glob -result {*no number*}

test modelbench-5 {a small excursion of IN gives its integral over n UT} -body {
    lassign [waveform 10e-6 5e-9 {expr {$t >= 2.0e-6 && $t < 2.1e-6 ? 0.3501 : 0.35}}] times in
    set loss [model::copier_loss $times $in $phi_d 0.6 1e-6 3e-6 2e-6 0.033]
    near $loss [expr {0.1e-3 * 100e-9 / 0.033}] 0.06e-10
} -result 1

test modelbench-6 {a 33 mV excursion for 100 ns withholds 1 - 1/e of 100 ns} -body {
    lassign [waveform 10e-6 1e-9 {expr {$t >= 2.0e-6 && $t < 2.1e-6 ? 0.383 : 0.35}}] times in
    lassign [waveform 10e-6 1e-9 {expr {$t >= 2.0e-6 && $t < 2.4e-6 ? 1.2 : 0.0}}] times pulse
    set loss [model::copier_loss $times $in $pulse 0.6 1e-6 3e-6 2e-6 0.033]
    near $loss [expr {(1.0 - exp(-1.0)) * 100e-9}] 1.5e-9
} -result 1

test modelbench-7 {an excursion below IN's level gives the copier more current} -body {
    lassign [waveform 10e-6 5e-9 {expr {$t >= 2.0e-6 && $t < 2.1e-6 ? 0.34 : 0.35}}] times in
    expr {[model::copier_loss $times $in $phi_d 0.6 1e-6 3e-6 2e-6 0.033] < -30e-9}
} -result 1

test modelbench-7a {no dump in the window fails} -body {
    lassign [waveform 10e-6 5e-9 {expr {0.35}}] times in
    model::copier_loss $times $in $phi_d 0.6 5e-6 9e-6 2e-6 0.033
} -returnCodes error -match glob -result {*no dump*}

test modelbench-7b {a zero n UT fails} -body {
    lassign [waveform 10e-6 5e-9 {expr {0.35}}] times in
    model::copier_loss $times $in $phi_d 0.6 1e-6 3e-6 2e-6 0
} -returnCodes error -match glob -result {*not positive*}

test modelbench-8 {OUT settling with a 50 ns time constant reads 50 ns} -body {
    lassign [waveform 10e-6 1e-9 {
        expr {$t < 2.0e-6 ? 0.5 : 0.5 - 0.14 * (1.0 - exp(-($t - 2.0e-6) / 50e-9))}
    }] times out
    lassign [waveform 10e-6 1e-9 {expr {$t >= 2.0e-6 && $t < 2.4e-6 ? 1.2 : 0.0}}] times pulse
    set tau [model::settle_tau $times $out $pulse 0.6 1e-6 3e-6 1e-6]
    near $tau 50e-9 2e-9
} -result 1

test modelbench-9 {OUT rising in a dump fails} -body {
    lassign [waveform 10e-6 5e-9 {expr {$t < 2.0e-6 ? 0.5 : 0.6}}] times out
    model::settle_tau $times $out $phi_d 0.6 1e-6 3e-6 1e-6
} -returnCodes error -match glob -result {*does not fall*}

test modelbench-10 {a flat density of 100 nV per root Hz over 1 MHz is 100 uV} -body {
    set frequencies {1e3 1e4 1e5 1e6 1e7}
    set density {1e-7 1e-7 1e-7 1e-7 1e-7}
    near [model::band_rms $frequencies $density 1e3 1e6] 9.995e-5 0.01e-5
} -result 1

test modelbench-11 {a band outside the analysis fails} -body {
    model::band_rms {1e3 1e6} {1e-7 1e-7} 1e2 1e6
} -returnCodes error -match glob -result {*outside*}

test modelbench-12 {events every 7.5 us give a 7.5 us period, the first one left out} -body {
    set times {}
    set levels {}
    foreach start {4e-6 10e-6 17.5e-6 25e-6 32.5e-6 40e-6} {
        lappend times [expr {$start - 1e-9}] $start [expr {$start + 0.3e-6}] [expr {$start + 0.301e-6}]
        lappend levels 0.0 1.2 1.2 0.0
    }
    # the first event after the window's start comes early, as after a step
    lset times 4 [expr {[lindex $times 4] - 3e-6}]
    lset times 5 [expr {[lindex $times 5] - 3e-6}]
    near [model::period $times $levels 1.2 5e-6 45e-6] 7.5e-6 1e-12
} -result 1

test modelbench-13 {the median is the same in either order} -body {
    list [model::median {3 1 2}] [model::median {1 2 3}] [model::median {4 1 3 2}]
} -result {2 2 2.5}

# OUT of a core at Cint 100 fF: 0.5 nA to 20 us, then 5 nA, with a
# 15 fC dump at 10 us and a 16 fC dump at 30 us
lassign [waveform 40e-6 20e-9 {
    set level [expr {$t < 20e-6 ? 0.4 + 5e3 * $t : 0.5 + 5e4 * ($t - 20e-6)}]
    if {$t >= 10e-6} {set level [expr {$level - 0.15}]}
    if {$t >= 30e-6} {set level [expr {$level - 0.16}]}
    set level
}] core_times core_out
set core_table [dict create time $core_times v(out) $core_out]
set core_records {
    {supply 1.2}
    {ramp {1e-6 9e-6 0.5e-9}}
    {ramp {21e-6 29e-6 5e-9}}
    {dump {10e-6 1e-6 9.9e-6 10.5e-6 19.9e-6 0.5e-9}}
    {dump {30e-6 21e-6 29.9e-6 30.5e-6 39e-6 5e-9}}
}

test modelbench-14 {a core's Cint and packets come out of its ramps and steps} -body {
    set found [model::packet_charges $core_records $core_table]
    list [near [dict get $found cint] 100e-15 0.1e-15] \
        [near [dict get $found packets 0.5e-9] 15e-15 0.02e-15] \
        [near [dict get $found packets 5e-9] 16e-15 0.02e-15]
} -result {1 1 1}

test modelbench-15 {ramps given in the other order give the same Cint} -body {
    set records [lreplace $core_records 1 2 [lindex $core_records 2] [lindex $core_records 1]]
    near [dict get [model::packet_charges $records $core_table] cint] 100e-15 0.1e-15
} -result 1

test modelbench-16 {a dump whose windows are swapped, so OUT seems to rise, fails} -body {
    set records [lreplace $core_records 3 3 {dump {10e-6 10.5e-6 19.9e-6 1e-6 9.9e-6 0.5e-9}}]
    model::packet_charges $records $core_table
} -returnCodes error -match glob -result {*does not fall*}

test modelbench-17 {one ramp is not enough for Cint} -body {
    model::packet_charges [lreplace $core_records 2 2] $core_table
} -returnCodes error -match glob -result {*two ramps*}

cleanupTests
