# Tests of the dark memory noise script

package require tcltest 2.5
namespace import tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Run the report of post_darknoise.tcl on FOLDER and return its figures
proc noise_figures {folder} {
    set child [interp create]
    $child eval [list set argv0 none]
    $child eval [list source [file join $::root scripts post_darknoise.tcl]]
    $child eval {
        set lines {}
        rename puts tcl_puts
        proc puts {args} {
            if {[llength $args] == 1} {
                lappend ::lines [lindex $args 0]
            }
        }
    }
    set code [catch {$child eval [list report $folder]} message]
    set lines [$child eval {set lines}]
    interp delete $child
    if {$code} {
        error $message
    }
    set figures [dict create]
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Write a scratch run folder holding TEXT as noise.txt
proc noise_folder {name text} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder noise.txt] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

# Records of the hand case: 4 nA, n UT = 28.7 mV, UT = 23.5 mV, 61 uV on
# the gate, and 87 uV between the two auto-zero samples
proc hand_records {} {
    set current 4e-9
    set gm [expr {$current / 28.7e-3}]
    set gms [expr {$current / 23.5e-3}]
    set sample [expr {87e-6 / sqrt(2.0)}]
    return "copier $current $gm $gms\ncheck_ktc 6.1e-5\ngate_rms 61e-6\ncheck_rms 6.12e-5\naz_rms $sample\naz_rms $sample\n"
}

test darknoise-1 {the hand case gives 8.5 pA at the gate and 14.8 pA at the source} -body {
    set figures [noise_figures [noise_folder darknoise1 [hand_records]]]
    list [near [dict get $figures gate_noise_pa] 8.50 0.05] [near [dict get $figures source_noise_pa] 14.81 0.05] \
        [near [dict get $figures noise_rms_pa] 17.08 0.05] [near [dict get $figures noise_3sigma_pa] 51.23 0.1] \
        [near [dict get $figures copier_nut_mv] 28.7 0.01]
} -result {1 1 1 1 1}

test darknoise-2 {a missing gate record fails} -body {
    set text [regsub {gate_rms [^\n]*\n} [hand_records] {}]
    noise_figures [noise_folder darknoise2 $text]
} -returnCodes error -match glob -result {*no 'gate_rms' record*}

test darknoise-3 {a garbled number fails} -body {
    set text [string map {"gate_rms 61e-6" "gate_rms 61e-6u"} [hand_records]]
    noise_figures [noise_folder darknoise3 $text]
} -returnCodes error -match glob -result {*is no number*}

test darknoise-4 {a single auto-zero sample fails} -body {
    set text [regsub {az_rms [^\n]*\n} [hand_records] {}]
    noise_figures [noise_folder darknoise4 $text]
} -returnCodes error -match glob -result {*1 'az_rms' records, not two*}

test darknoise-5 {a switch far from kT/C fails} -body {
    set text [string map {"check_rms 6.12e-5" "check_rms 1.5e-5"} [hand_records]]
    noise_figures [noise_folder darknoise5 $text]
} -returnCodes error -match glob -result {*kT/C check*}

test darknoise-6 {a missing record file fails} -body {
    set folder [file join [temporaryDirectory] darknoise6]
    file delete -force $folder
    file mkdir $folder
    noise_figures $folder
} -returnCodes error -match glob -result {*no record file*}

# remove the scratch folders
foreach name [glob -nocomplain -directory [temporaryDirectory] darknoise*] {
    file delete -force $name
}

cleanupTests
