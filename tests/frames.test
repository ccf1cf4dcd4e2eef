# Tests of the frames bench

package require tcltest 2.5
namespace import tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Load the bench's procedures into a child interpreter
proc bench {} {
    set child [interp create]
    $child eval [list set argv0 none]
    $child eval [list source [file join $::root scripts frames.tcl]]
    $child eval {
        set printed {}
        rename puts original_puts
        proc puts {args} {
            if {[llength $args] == 1} {
                append ::printed [lindex $args 0] "\n"
            }
        }
    }
    return $child
}

# Printed figures of the bench's figures step
proc figures {records power_label} {
    set child [bench]
    set code [catch {$child eval [list figures $records $power_label]} message]
    set printed [$child eval {set printed}]
    interp delete $child
    if {$code} {
        error $message
    }
    set result [dict create]
    foreach line [split [string trim $printed] "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Write FILES (name and text pairs) into a fresh folder
proc folder {name files} {
    set path [file join [temporaryDirectory] frames $name]
    file delete -force $path
    file mkdir $path
    foreach {file text} $files {
        set channel [open [file join $path $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $path
}

# Packets of 15 fC each, 1 us apart from 200 us, as the generator writes them
proc packets {name count} {
    set text "* Detector packets\nIPK IN 0 PWL(0 0\n"
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {200e-6 + $k * 1e-6}]
        append text "+ $t 0\n+ [expr {$t + 1e-9}] 1e-6\n+ [expr {$t + 15e-9}] 1e-6\n+ [expr {$t + 16e-9}] 0\n"
    }
    append text ")\n"
    set path [file join [folder $name {}] packets.inc]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Levels of a 10-bit count, least significant bit first
proc bits {value supply} {
    set levels {}
    for {set k 0} {$k < 10} {incr k} {
        lappend levels [expr {($value >> $k) & 1 ? $supply : 0.0}]
    }
    return $levels
}

# Record file of one frame from 180 to 380 us
proc counts {count {rails "1.2 -1e-6 2.5 -2e-8"}} {
    return "supply 1.2\nframe 180e-6 380e-6 [bits $count 1.2]\nrails $rails\nready 167.25e-6\n"
}

# Frames of 10, 40 and 100 packets of 15 fC that counted 12, 39 and 99:
# 15 fC an event, errors of +2, -1 and -1
proc three_records {} {
    return [list \
        [list low 0.5e-9 [packets plow 10] [folder low [list counts.txt [counts 12 "1.2 -0.5e-6 2.5 -1e-8"]]]] \
        [list middle 2e-9 [packets pmiddle 40] [folder middle [list counts.txt [counts 39 "1.2 -0.7e-6 2.5 -1e-8"]]]] \
        [list high 5e-9 [packets phigh 100] [folder high [list counts.txt [counts 99]]]]]
}

test frames-1 {counts against packet charge, with the worst error} -body {
    set result [figures [three_records] high]
    list [dict get $result count_low] [dict get $result expected_low] [dict get $result expected_high] \
        [near [dict get $result charge_per_event_fc] 15.0 0.001] [near [dict get $result count_error] 2.0 0.001] \
        [near [dict get $result ready_us_middle] 167.25 0.01]
} -result {12 10.000 100.000 1 1 1}

test frames-2 {the worst frame is picked in either order} -body {
    set forward [figures [three_records] high]
    set backward [figures [lreverse [three_records]] high]
    list [near [dict get $forward count_error] 2.0 0.001] [near [dict get $backward count_error] 2.0 0.001]
} -result {1 1}

test frames-3 {power is both rails of the named record, as delivered power} -body {
    # 1.2 V at 1 uA and 2.5 V at 20 nA deliver 1.25 uW
    set forward [figures [three_records] high]
    set backward [figures [lreverse [three_records]] high]
    list [near [dict get $forward power_uw] 1.25 0.0001] [near [dict get $backward power_uw] 1.25 0.0001] \
        [near [dict get $forward power_uw_low] 0.625 0.0001]
} -result {1 1 1}

test frames-4 {a record named for the power that is missing fails} -body {
    figures [three_records] 5na
} -returnCodes error -match glob -result {*no record 5na*}

test frames-5 {an undecided count bit fails} -body {
    set records [three_records]
    set text "supply 1.2\nframe 180e-6 380e-6 0.6 [lrange [bits 12 1.2] 1 end]\nrails 1.2 -1e-6 2.5 -2e-8\nready 167e-6\n"
    lset records 0 3 [folder low [list counts.txt $text]]
    figures $records high
} -returnCodes error -match glob -result {*neither*}

test frames-6 {a missing count file fails} -body {
    set records [three_records]
    lset records 1 3 [folder middle {}]
    figures $records high
} -returnCodes error -match glob -result {*no record file*}

test frames-7 {a record without its rails fails} -body {
    set records [three_records]
    lset records 2 3 [folder high [list counts.txt "supply 1.2\nframe 180e-6 380e-6 [bits 99 1.2]\nready 167e-6\n"]]
    figures $records high
} -returnCodes error -match glob -result {*no 'rails' record*}

test frames-8 {a short rails record fails} -body {
    set records [three_records]
    lset records 2 3 [folder high [list counts.txt [counts 99 "1.2 -1e-6 2.5"]]]
    figures $records high
} -returnCodes error -match glob -result {*'rails' needs 4 numbers*}

test frames-9 {a garbled number fails} -body {
    set records [three_records]
    lset records 2 3 [folder high [list counts.txt [counts 99 "1.2 -1e-6u 2.5 -2e-8"]]]
    figures $records high
} -returnCodes error -match glob -result {*is no number*}

test frames-10 {a missing packets file fails} -body {
    set records [three_records]
    lset records 0 2 [file join [temporaryDirectory] frames none.inc]
    figures $records high
} -returnCodes error -match glob -result {*no PWL file*}

# Decks run side by side: a good one and one whose measure fails
proc tiny_deck {name measure} {
    set path [file join [folder $name {}] $name.sp]
    set channel [open $path w]
    puts $channel "* $name\nV1 1 0 1\nR1 1 0 1k\n.control\nset num_threads=1\ntran 1u 100u\n$measure\nrusage time\n.endc\n.end"
    close $channel
    return $path
}

test together-1 {runs side by side give each its output and log} -body {
    set decks [list [tiny_deck good1 {meas tran v1 find v(1) at=50u}] [tiny_deck good2 {meas tran v2 find v(1) at=60u}]]
    set child [bench]
    set results [$child eval [list deck::simulate_together $decks]]
    set seconds [$child eval [list deck::analysis_seconds [dict get $results good2 output]]]
    interp delete $child
    list [lsort [dict keys $results]] [string is double -strict $seconds] \
        [file exists [file join [file dirname [lindex $decks 0]] good1.log]]
} -result {{good1 good2} 1 1}

test together-2 {one failed run fails the whole, after both have ended} -body {
    set decks [list [tiny_deck fine {meas tran v1 find v(1) at=50u}] [tiny_deck broken {meas tran v2 when v(1)=5}]]
    set child [bench]
    set code [catch {$child eval [list deck::simulate_together $decks]} message]
    interp delete $child
    list $code [string match "*broken*" $message] [string match "*fine*" $message] \
        [file exists [file join [file dirname [lindex $decks 0]] fine.log]]
} -result {1 1 0 1}

# Command line: without signoff's settings the bench exits non-zero
test main-1 {the bench without SIGNOFF_HEADER exits non-zero} -body {
    global env
    set saved [array get env SIGNOFF_*]
    unset -nocomplain env(SIGNOFF_HEADER) env(SIGNOFF_DIR)
    set env(SIGNOFF_DIR) [folder empty {}]
    set code [catch {exec tclsh [file join $::root scripts frames.tcl] 2>@1} message]
    unset -nocomplain env(SIGNOFF_HEADER) env(SIGNOFF_DIR)
    array set env $saved
    list $code [lindex [split $message "\n"] 0]
} -result {1 {frames: SIGNOFF_HEADER is not set}}

file delete -force [file join [temporaryDirectory] frames]

cleanupTests
