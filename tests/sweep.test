# Tests of the sweep records

package require tcltest 2.5
namespace import tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root scripts sweep.tcl]

proc values_file {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set header "row,where,value,unit,netlist\n"

test sweep-1 {values are read point by point} -body {
    set path [values_file sweep1.csv "${header}ctia_phase_margin,ff_1v08_70c,65.344,deg,schematic\nevent_nonoverlap,tt sample 3,1.51,ns,schematic\n"]
    set values [sweep::read_values $path]
    list [llength $values] [dict get [lindex $values 0] value] [dict get [lindex $values 1] where] [dict get [lindex $values 1] unit]
} -result {2 65.344 {tt sample 3} ns}

test sweep-2 {a line without a number fails} -body {
    sweep::read_values [values_file sweep2.csv "${header}event_nonoverlap,tt,n/a,ns,schematic\n"]
} -returnCodes error -match glob -result {*no value line*}

test sweep-3 {a missing or foreign file fails} -body {
    list [catch {sweep::read_values [file join [temporaryDirectory] nowhere.csv]} one] \
        [catch {sweep::read_values [values_file sweep3.csv "a,b\n1,2\n"]} two] [string match "*no values header*" $two]
} -result {1 1 1}

test sweep-4 {a failed run stays in the record beside signoff's verdicts} -body {
    set good [dict create bench event_path config c.toml verdicts {{row event_pulse, met: 380 ns}} failures {} \
        values [list [dict create row event_pulse where tt value 380 unit ns netlist schematic]]]
    set bad [dict create bench core_write config d.toml verdicts {} values {} \
        failures {{core_write ff_1v08_70c: ngspice: timestep too small}}]
    set lines [sweep::record Title "a generator" [list $good $bad]]
    list [expr {"| event_pulse | tt | 380 ns | schematic |" in $lines}] \
        [expr {"- row event_pulse, met: 380 ns" in $lines}] \
        [expr {"- failed: core_write ff_1v08_70c: ngspice: timestep too small" in $lines}]
} -result {1 1 1}

foreach name [glob -nocomplain -directory [temporaryDirectory] sweep*.csv] {
    file delete $name
}

cleanupTests
