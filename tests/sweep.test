# Tests of the sweep records

package require tcltest 2.5
namespace import tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root scripts sweep.tcl]

proc table_file {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

test sweep-1 {a row table is read cell by cell} -body {
    set path [table_file sweep1.md "${header}| CTIA phase margin | at least 55 | 65.3 | deg | ff_1v08_70c | 65.3 | 65.3 | met on the schematic |\n| Gap | at least 1 | 0.4 | ns | ss_1v08_0c | 0.4 | 0.9 | missed |\n"]
    set rows [sweep::read_table $path]
    list [llength $rows] [dict get [lindex $rows 0] worst] [dict get [lindex $rows 1] where] [dict get [lindex $rows 1] status]
} -result {2 65.3 ss_1v08_0c missed}

test sweep-2 {a short table row fails} -body {
    sweep::read_table [table_file sweep2.md "${header}| Gap | at least 1 | 0.4 |\n"]
} -returnCodes error -match glob -result {*not 8*}

test sweep-3 {a missing table fails} -body {
    sweep::read_table [file join [temporaryDirectory] nowhere.md]
} -returnCodes error -match glob -result {*no table*}

test sweep-4 {a failed run stays in the record with its first lines} -body {
    set rows [list [dict create about Gap limit "at least 1" worst 0.4 unit ns where x status missed]]
    set lines [sweep::record Title "a generator" [list [list event_path ss_1v08_0c 0 "" $rows] \
        [list core_write ff_1v08_70c 1 "core_write ff_1v08_70c: ngspice: timestep too small" {}]]]
    list [expr {"| event_path | ss_1v08_0c | Gap | at least 1 | 0.4 ns | x | missed |" in $lines}] \
        [expr {"| core_write | ff_1v08_70c | (run) | | | | failed |" in $lines}] \
        [expr {"core_write ff_1v08_70c: ngspice: timestep too small" in $lines}]
} -result {1 1 1}

foreach name [glob -nocomplain -directory [temporaryDirectory] sweep*.md] {
    file delete $name
}

cleanupTests
