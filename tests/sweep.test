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

test sweep-5 {runs with a failure or a short row are counted, met runs are not} -body {
    set met [dict create verdicts {{row event_pulse, met on the schematic: 380 ns (at least 250) at tt}} failures {}]
    set short [dict create verdicts {{row event_pulse, met: 380 ns} {row event_charge, missed: 0.2 pC (at most 0.15) at tt}} failures {}]
    set empty [dict create verdicts {{row event_nonoverlap_mismatch, not measured: 1 of 20 runs gave no value}} failures {}]
    set failed [dict create verdicts {} failures {{signoff sim exited with 1}}]
    list [sweep::misses [list $met]] [sweep::misses [list $short $met]] [sweep::misses [list $met $short]] \
        [sweep::misses [list $empty $failed $met]]
} -result {0 1 1 2}

# a bench folder with samples 1, 2 and 10; sample 2 stopped before its post
proc sample_folder {} {
    set folder [file join [temporaryDirectory] sweep_samples]
    file delete -force $folder
    foreach {name text} {
        tt_sample_1 "post_event: 100 samples\npulse_ns = 315.6\nnonoverlap_ns = 6.99\n"
        tt_sample_10 "pulse_ns = 381.4\nnonoverlap_ns = 8.14\n"
        tt {pulse_ns = 374.9}
    } {
        file mkdir [file join $folder $name]
        set channel [open [file join $folder $name post.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    file mkdir [file join $folder tt_sample_2]
    return $folder
}

test sweep-6 {each sample's figures in sample order, '-' for a sample that stopped} -body {
    sweep::sample_figures [sample_folder] {nonoverlap_ns pulse_ns}
} -result {{1 {6.99 315.6}} {2 {- -}} {10 {8.14 381.4}}}

test sweep-7 {a folder without samples fails} -body {
    set folder [file join [temporaryDirectory] sweep_none]
    file mkdir [file join $folder tt]
    sweep::sample_figures $folder {pulse_ns}
} -returnCodes error -match glob -result {sweep: no sample folders in *}

test sweep-8 {the record lists each sample's figures} -body {
    set run [dict create bench event_path config c.toml verdicts {} failures {} values {} \
        names {nonoverlap_ns pulse_ns} samples {{1 {6.99 315.6}} {2 {- -}}}]
    set lines [sweep::record Title "a generator" [list $run]]
    list [expr {"| Sample | nonoverlap_ns | pulse_ns |" in $lines}] [expr {"| 2 | - | - |" in $lines}] \
        [expr {"|---|---|---|" in $lines}]
} -result {1 1 1}

file delete -force [file join [temporaryDirectory] sweep_samples] [file join [temporaryDirectory] sweep_none]

foreach name [glob -nocomplain -directory [temporaryDirectory] sweep*.csv] {
    file delete $name
}

cleanupTests
