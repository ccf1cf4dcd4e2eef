# Tests of the event path post-processing

package require tcltest 2.5
namespace import tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Run post_event's report in its own interpreter and return its figures
proc figures {folder} {
    set child [interp create]
    $child eval [list set argv0 none]
    $child eval [list source [file join $::root scripts post_event.tcl]]
    $child eval {
        set printed {}
        rename puts original_puts
        proc puts {args} {
            if {[llength $args] == 1} {
                append ::printed [lindex $args 0] "\n"
            }
        }
    }
    set code [catch {$child eval [list report $folder]} message]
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

# Write FILES (name and text pairs) into a fresh run folder
proc run_folder {name files} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    foreach {file text} $files {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

# Step waveform: a list of time and level pairs, each step 1 ps long
proc edge {wave time level} {
    upvar $wave points
    set previous [lindex $points end]
    lappend points [expr {$time - 1e-12}] $previous $time $level
}

# Value of a step waveform at TIME
proc level_at {points time} {
    set value [lindex $points 1]
    foreach {t v} $points {
        if {$t > $time} break
        set value $v
    }
    return $value
}

# A synthetic run of the bench at 1.2 V. Each event is a dict of its trigger
# time and, where they differ from the usual, gap1, pulse, gap2 and fall
# (the comparator fall delay), all in seconds. The supply draws 47 nA and
# 0.8 uA for 100 ns at each trigger, 80 fC an event.
proc synthetic {events overload} {
    set supply 1.2
    set out [list 0.0 0.45]
    set comp [list 0.0 0.0]
    set phi_d [list 0.0 0.0]
    set phi_a [list 0.0 $supply]
    set extra [list 0.0 0.0]
    set times {0.0}
    foreach event $events {
        set defaults [dict create gap1 10e-9 pulse 400e-9 gap2 180e-9 fall 150e-9 held 0]
        set event [dict merge $defaults $event]
        dict with event {
            set d_up [expr {$time + $gap1}]
            set d_down [expr {$d_up + $pulse}]
            set a_up [expr {$d_down + $gap2}]
            set drop [expr {$d_up + 20e-9}]
            if {!$held} {
                edge out [expr {$time - 100e-9}] 0.55
                edge comp [expr {$time - 1e-9}] $supply
                edge out $drop 0.45
                edge comp [expr {$drop + $fall}] 0.0
            }
            edge phi_a $time 0.0
            edge phi_d $d_up $supply
            edge phi_d $d_down 0.0
            edge phi_a $a_up $supply
            edge extra $time 0.8e-6
            edge extra [expr {$time + 100e-9}] 0.0
            lappend times [expr {$time - 100e-9}] $time $d_up $d_down $a_up $drop
        }
    }
    lassign $overload start stop
    foreach {wave level} [list out 0.55 comp $supply] {
        set points [set $wave]
        set kept {}
        foreach {t v} $points {
            if {$t < $start - 200e-9 || $t > $stop} {
                lappend kept $t $v
            }
        }
        set $wave [lsort -stride 2 -real -index 0 [concat $kept [list [expr {$start - 200e-9}] $level $stop $level]]]
    }

    # sample every wave at every breakpoint and every microsecond
    for {set t 0} {$t < 160} {incr t} {
        lappend times [expr {$t * 1e-6}]
    }
    foreach wave {out comp phi_d phi_a extra} {
        foreach {t v} [set $wave] {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]
    set text " time v(out) v(comp) v(phi_d) v(phi_a) v(event) comparator_current monostable_current\n"
    foreach t $times {
        set d [level_at $phi_d $t]
        append text "$t [level_at $out $t] [level_at $comp $t] $d [level_at $phi_a $t] $d 46e-9 [expr {1e-9 + [level_at $extra $t]}]\n"
    }
    return $text
}

# Triggers every PERIOD from START while before STOP, each a dict
proc train {start stop period} {
    set events {}
    for {set t $start} {$t < $stop} {set t [expr {$t + $period}]} {
        lappend events [dict create time $t]
    }
    return $events
}

set steps "supply 1.2\nthreshold 0.5\nidle 2e-6 8e-6\nstep 5e-6 100e-6 0.5e-9\nstep 100.1e-6 130e-6 2e-9\nstep 130.1e-6 150e-6 5e-9\noverload 150.1e-6 155e-6 50e-9\n"
set log "Total analysis time (seconds) = 91.25\n"

# 15 fC over 0.5 to 2 nA, 15.3 fC at 5 nA, and an overload every 750 ns
proc record {{changes {}}} {
    set events [concat [train 10e-6 100e-6 30e-6] [train 101e-6 130e-6 7.5e-6] \
        [train 131e-6 150e-6 [expr {15.3e-15 / 5e-9}]]]
    foreach event [train 151e-6 155e-6 750e-9] {
        lappend events [dict merge $event {held 1 gap2 180e-9}]
    }
    foreach {index change} $changes {
        lset events $index [dict merge [lindex $events $index] $change]
    }
    return [synthetic $events {150.1e-6 155e-6}]
}

test event-1 {known charges, slope error, timing and supply} -body {
    set folder [run_folder event1 [list steps.txt $::steps run.log $::log event.dat [record]]]
    set result [figures $folder]
    # upper slope charge 3 nA / (5 nA / 15.3 fC - 2 nA / 15 fC)
    set upper [expr {3e-9 / (5e-9 / 15.3e-15 - 2e-9 / 15e-15)}]
    set error [expr {abs($upper / 15e-15 - 1.0) * 100.0}]
    list [near [dict get $result charge_fc_0p5na] 15.0 0.01] [near [dict get $result charge_fc_5na] 15.3 0.01] \
        [near [dict get $result slope_error_pct] $error 0.01] [near [dict get $result pulse_ns] 400 0.1] \
        [near [dict get $result event_ns] 400 0.1] [near [dict get $result nonoverlap_ns] 10 0.01] \
        [near [dict get $result comp_fall_ns] 150 0.1] [near [dict get $result recovery_ns] 340 0.1] \
        [near [dict get $result recovery_margin_ns] 190 0.2] \
        [near [dict get $result overload_rate_khz] 1333.33 0.1] [near [dict get $result idle_na] 47 0.01] \
        [near [dict get $result supply_charge_pc] 0.08 0.0005] [near [dict get $result cpu_s] 91.2 0.1] \
        [near [dict get $result comp_excursion_mv] 0 0.001]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test event-2 {the monostable's mean current at 5 nA} -body {
    set folder [run_folder event2 [list steps.txt $::steps run.log $::log event.dat [record]]]
    # 1 nA and 80 fC every 3.06 us
    near [dict get [figures $folder] monostable_na] [expr {1.0 + 80e-15 / 3.06e-6 * 1e9}] 0.01
} -result 1

test event-3 {each worst case is found early and late} -body {
    # a short pulse, a narrow gap on either edge and a slow comparator fall,
    # first in the second event, then in the twelfth
    set worst {pulse 380e-9 gap1 6e-9 fall 170e-9}
    set early [figures [run_folder event3a [list steps.txt $::steps run.log $::log \
        event.dat [record [list 1 $worst 3 {gap2 7e-9 pulse 430e-9}]]]]]
    set late [figures [run_folder event3b [list steps.txt $::steps run.log $::log \
        event.dat [record [list 11 $worst 4 {gap2 7e-9 pulse 430e-9}]]]]]
    set result {}
    foreach figures [list $early $late] {
        lappend result [near [dict get $figures pulse_ns] 380 0.1] [near [dict get $figures pulse_max_ns] 430 0.1] \
            [near [dict get $figures nonoverlap_ns] 6 0.01] [near [dict get $figures comp_fall_ns] 170 0.1]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test event-4 {the narrower gap after the pulse is found too} -body {
    set folder [run_folder event4 [list steps.txt $::steps run.log $::log event.dat [record {5 {gap2 3e-9}}]]]
    near [dict get [figures $folder] nonoverlap_ns] 3 0.01
} -result 1

test event-5 {overlapping phases read negative} -body {
    set folder [run_folder event5 [list steps.txt $::steps run.log $::log event.dat [record {2 {gap1 -2e-9}}]]]
    near [dict get [figures $folder] nonoverlap_ns] -2 0.01
} -result 1

test event-6 {the shortest wait in overload is the recovery} -body {
    # one trigger 50 ns early, second or last in the overload
    set early [figures [run_folder event6a [list steps.txt $::steps run.log $::log event.dat [record {15 {time 151.70e-6}}]]]]
    set late [figures [run_folder event6b [list steps.txt $::steps run.log $::log event.dat [record {19 {time 154.70e-6}}]]]]
    list [near [dict get $early recovery_ns] 290 0.1] [near [dict get $late recovery_ns] 290 0.1]
} -result {1 1}

test event-7 {a missing waveform fails} -body {
    figures [run_folder event7 [list steps.txt $::steps run.log $::log]]
} -returnCodes error -match glob -result {*no table*}

test event-8 {a garbled sample fails} -body {
    set text [string map {" 46e-9 " " 4x6e-9 "} [record]]
    figures [run_folder event8 [list steps.txt $::steps run.log $::log event.dat $text]]
} -returnCodes error -match glob -result {*is no number*}

test event-9 {a run log without the analysis time fails} -body {
    figures [run_folder event9 [list steps.txt $::steps run.log "Timestep too small\n" event.dat [record]]]
} -returnCodes error -match glob -result {*no analysis time*}

test event-10 {a record with two DC steps fails} -body {
    set shortened [string map {"step 130.1e-6 150e-6 5e-9\n" ""} $::steps]
    figures [run_folder event10 [list steps.txt $shortened run.log $::log event.dat [record]]]
} -returnCodes error -match glob -result {*three DC steps*}

test event-11 {an overload that never triggers again fails} -body {
    set shortened [string map {"overload 150.1e-6 155e-6" "overload 150.1e-6 150.2e-6"} $::steps]
    figures [run_folder event11 [list steps.txt $shortened run.log $::log event.dat [record]]]
} -returnCodes error -match glob -result {*three or more events*}

test event-12 {the post-script exits non-zero on an empty run folder} -body {
    global env
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [run_folder event12 {}]
    set code [catch {exec tclsh [file join $::root scripts post_event.tcl] 2>@1} message]
    unset env(SIGNOFF_DIR)
    array set env $saved
    list $code [string match {*no record file*} $message]
} -result {1 1}

# Load the post-script's procedures once, for the single-charge tests
set arrival [interp create]
$arrival eval [list set argv0 none]
$arrival eval [list source [file join $root scripts post_arrival.tcl]]

# Dumps every 7.5 us at 2 nA (15 fC each), then a 1.35 fC charge that adds
# 0.2 fC to its dump's packet and a 15 fC charge that takes 0.5 fC from its
# own and sets off one more dump 0.8 us later
proc arrival_case {{pulses default}} {
    set dumps {100e-6 107.5e-6 115e-6 122.5e-6 130e-6}
    set second [expr {130e-6 + (15.2e-15 - 1.35e-15) / 2e-9}]
    set third [expr {$second + (30e-15 - 0.5e-15 - 15e-15) / 2e-9}]
    lappend dumps $second [expr {$second + 0.8e-6}] $third [expr {$third + 7.5e-6}]
    set falls [lmap t $dumps {expr {$t + 375e-9}}]
    if {$pulses eq "default"} {
        set pulses [list [list 130.3e-6 130.335e-6 1.35e-15] [list [expr {$second + 100e-9}] [expr {$second + 135e-9}] 15e-15]]
    }
    $::arrival eval [list event::arrival_changes $dumps $falls $pulses 2e-9 99e-6 123e-6]
}

test event-13 {single charges: the packet's change and the arrival time} -body {
    set changes [arrival_case]
    lassign $changes small large
    list [near [dict get $small change] 0.2e-15 1e-19] [near [dict get $large change] -0.5e-15 1e-19] \
        [near [dict get $small before] 40e-9 1e-12] [near [dict get $large before] 240e-9 1e-12] \
        [near [dict get $small packet] 15e-15 1e-20]
} -result {1 1 1 1 1}

test event-14 {a charge with no crossing after it fails} -body {
    arrival_case [list [list 160.2e-6 160.235e-6 1.35e-15]]
} -returnCodes error -match glob -result {*no crossing after*}

test event-15 {no injected charge fails} -body {
    arrival_case {}
} -returnCodes error -match glob -result {*no single charge*}

test event-16 {a charge before the arming time fails} -body {
    arrival_case [list [list 115.2e-6 115.235e-6 1.35e-15]]
} -returnCodes error -match glob -result {*outside a dump*}

test event-17 {a current pulse's times and charge} -body {
    set times {0 10e-9 10.001e-9 45e-9 45.001e-9 100e-9}
    set current {0 0 38.57e-9 38.57e-9 0 0}
    lassign [lindex [$::arrival eval [list event::pulses $times $current 1e-9]] 0] start end charge
    list [near $start 10e-9 1e-12] [near $end 45e-9 1e-12] [near $charge 1.35e-15 0.001e-15]
} -result {1 1 1}

test event-18 {a current pulse cut off by the record fails} -body {
    $::arrival eval [list event::pulses {0 10e-9 10.001e-9 45e-9} {0 0 38.57e-9 38.57e-9} 1e-9]
} -returnCodes error -match glob -result {*end of the record*}

test event-19 {the single-charge post-script fails without its record} -body {
    global env
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [run_folder event19 [list steps.txt "supply 1.2\narrival 5e-6 40e-6 130e-6 2e-9\n" \
        run.log $::log]]
    set code [catch {exec tclsh [file join $::root scripts post_arrival.tcl] 2>@1} message]
    unset env(SIGNOFF_DIR)
    array set env $saved
    list $code [string match {*no table*} $message]
} -result {1 1}

test event-20 {an arrival record without its current fails} -body {
    $::arrival eval [list report [run_folder event20 [list steps.txt "supply 1.2\narrival 5e-6 40e-6 130e-6\n"]]]
} -returnCodes error -match glob -result {*start, arm, stop and current*}
test event-21 {COMP's largest excursion beyond either rail} -body {
    # 12 mV over a 1.2 V rail, then 30 mV under ground; either order
    set above [$arrival eval {event::excursion {0.0 1.212 1.2 -0.03 0.0} 1.2}]
    set below [$arrival eval {event::excursion {0.0 -0.03 1.2 1.212 0.0} 1.2}]
    set inside [$arrival eval {event::excursion {0.0 0.6 1.2} 1.2}]
    list [format %.3f $above] [format %.3f $below] [format %.3f $inside]
} -result {0.030 0.030 0.000}

test event-22 {points a dump adds over the quiet density} -body {
    # one point every 20 ns from 0 to 10 us, 40 more around each trigger at
    # 5.01 and 8.01 us, 10 beyond the counted span of the second
    set times {}
    for {set k 0} {$k <= 500} {incr k} {
        lappend times [expr {$k * 20e-9}]
    }
    foreach trigger {5.01e-6 8.01e-6} {
        for {set k 1} {$k <= 40} {incr k} {
            lappend times [expr {$trigger + $k * 1e-12}]
        }
    }
    for {set k 1} {$k <= 10} {incr k} {
        lappend times [expr {8.01e-6 + 1.6e-6 + $k * 1e-12}]
    }
    set times [lsort -real $times]
    format %.1f [$arrival eval [list event::dump_points $times {5.01e-6 8.01e-6} 0.0 4e-6 100e-9 1.4e-6]]
} -result 40.0

test event-23 {no trigger, or no point in the quiet window, fails} -body {
    list [catch {$arrival eval {event::dump_points {0 1e-6 2e-6} {} 0 1e-6 1e-7 1e-6}} one] [string match "*no trigger*" $one] \
        [catch {$arrival eval {event::dump_points {0 1e-6 2e-6} {1.5e-6} 3e-6 4e-6 1e-7 1e-6}} two] \
        [string match "*quiet window*" $two] [catch {$arrival eval {event::excursion {} 1.2}}]
} -result {1 1 1 1 1}

interp delete $arrival

# Remove the scratch run folders
foreach folder [glob -nocomplain -directory [temporaryDirectory] -type d event*] {
    file delete -force $folder
}

cleanupTests
