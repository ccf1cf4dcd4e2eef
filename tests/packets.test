# Tests of the Poisson packet source

package require tcltest 2.5
namespace import tcltest::*
set root [file join [file dirname [file normalize [info script]]] ..]
source [file join $root scripts packets.tcl]
source [file join $root scripts measure.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

test packets-1 {one packet carries 8.4 ke-} -body {
    set pairs [packets::pwl {1e-6}]
    near [measure::pwl_charge $pairs 0 2e-6] 1.3458e-15 0.001e-15
} -result 1

test packets-2 {overlapping packets add up} -body {
    set pairs [packets::pwl {1e-6 1.01e-6 1.02e-6}]
    near [measure::pwl_charge $pairs 0 2e-6] [expr {3 * 1.3458e-15}] 0.003e-15
} -result 1

test packets-3 {the mean current of a segment is its current} -body {
    # 5 nA for 200 us is 743 packets, 3.7% rms
    set times [packets::arrivals 7 {{0 200e-6 5e-9}}]
    set charge [expr {[llength $times] * 1.3458e-15}]
    near [expr {$charge / 200e-6}] 5e-9 0.6e-9
} -result 1

test packets-4 {the same seed repeats, another seed does not} -body {
    set a [packets::arrivals 3 {{0 10e-6 2e-9}}]
    set b [packets::arrivals 3 {{0 10e-6 2e-9}}]
    set c [packets::arrivals 4 {{0 10e-6 2e-9}}]
    list [expr {$a eq $b}] [expr {$a eq $c}]
} -result {1 0}

test packets-5 {arrivals stay inside their segments} -body {
    set times [packets::arrivals 5 {{10e-6 20e-6 5e-9} {30e-6 40e-6 5e-9}}]
    set outside 0
    foreach time $times {
        if {!(($time >= 10e-6 && $time < 20e-6) || ($time >= 30e-6 && $time < 40e-6))} {
            incr outside
        }
    }
    list $outside [expr {[llength $times] > 40}]
} -result {0 1}

test packets-6 {a garbled segment fails} -body {
    packets::arrivals 1 {{0 1e-6}}
} -returnCodes error -match glob -result {*not {start stop current}*}

test packets-7 {a bad seed fails} -body {
    packets::arrivals x {{0 1e-6 1e-9}}
} -returnCodes error -match glob -result {*seed*}

test packets-8 {the committed frames records are what the generator writes} -body {
    set same {}
    foreach label {0p5na 2na 5na} {
        set path [file join [temporaryDirectory] frames_packets_$label.inc]
        set committed [file join $root tests cases frames_packets_$label.inc]
        set channel [open $committed r]
        set text [read $channel]
        close $channel
        regexp {seed (\d+)\)} $text -> seed
        regexp {segments: ([^\n]*)} $text -> segments
        regexp {\n(\S+) (\S+) 0 PWL} $text -> name node
        packets::write $path $name $node $seed $segments
        set channel [open $path r]
        set fresh [read $channel]
        close $channel
        file delete $path
        lappend same [expr {$fresh eq $text}]
    }
    set same
} -result {1 1 1}

cleanupTests
