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

test sweep-9 {mean and sigma over the samples that ran} -body {
    # 300, 400 and 500 ns: mean 400, sigma (n - 1) 100
    set samples {{1 {300 7.0}} {2 {- -}} {3 {400 8.0}} {4 {500 9.0}}}
    set result [sweep::statistics $samples {pulse_ns nonoverlap_ns} {pulse_ns nonoverlap_ns}]
    list [dict get $result pulse_ns mean] [dict get $result pulse_ns sigma] [dict get $result pulse_ns count] \
        [dict get $result nonoverlap_ns sigma]
} -result {400.0 100.0 3 1.0}

test sweep-10 {a garbled sample, a missing figure or a single value fails} -body {
    list [catch {sweep::statistics {{1 {300}} {2 {4x0}}} {pulse_ns} {pulse_ns}} one] [string match "*'4x0'*" $one] \
        [catch {sweep::statistics {{1 {300}} {2 {400}}} {pulse_ns} {event_ns}} two] [string match "*no figure event_ns*" $two] \
        [catch {sweep::statistics {{1 {300}} {2 {-}}} {pulse_ns} {pulse_ns}} three] [string match "*too few*" $three]
} -result {1 1 1 1 1 1}

# a crossings record with the event path at three points and one sample row
proc crossings_file {name} {
    return [values_file $name [join {
        "# Crossings of the ranges" "" "## ctia_loop (sweeps/crossings.toml)" ""
        "| Row | Point | Value | Netlist |" "|---|---|---|---|" "| event_pulse | tt | 1 ns | schematic |" ""
        "## event_path (sweeps/crossings.toml)" "" "| Row | Point | Value | Netlist |" "|---|---|---|---|"
        "| event_pulse | tt | 400 ns | schematic |" "| event_pulse | ss_cold | 450 ns | schematic |"
        "| event_pulse | fs_1v08_70c | 320 ns | schematic |" "| event_pulse_max | tt | 500 ns | schematic |"
        "| event_pulse_max | ss_cold | 560 ns | schematic |" "| event_pulse_max | fs_1v08_70c | 420 ns | schematic |"
        "| event_width | tt | 399 ns | schematic |" "| event_width | ss_cold | 449 ns | schematic |"
        "| event_width | fs_1v08_70c | 330 ns | schematic |"
        "| event_nonoverlap_mismatch | tt sample 1 | 7 ns | schematic |" ""
        "## core_write (sweeps/core_crossings.toml)" "" "| event_pulse | tt | 2 ns | layout |" ""
    } "\n"]]
}

test sweep-11 {the extreme nominal of each row comes from the event path alone} -body {
    set range [sweep::crossing_range [crossings_file sweep11.md]]
    list [dict get $range event_pulse] [dict get $range event_pulse_max] [dict get $range event_width] \
        [dict exists $range event_nonoverlap_mismatch]
} -result {{320 450 3} {420 560 3} {330 449 3} 0}

test sweep-12 {bounds at 4.5 sigma: lowest nominal for a floor, highest for a ceiling} -body {
    set statistics [dict create pulse_ns {mean 400.0 sigma 20.0 count 20} event_ns {mean 400.0 sigma 10.0 count 20} \
        pulse_max_ns {mean 500.0 sigma 50.0 count 20}]
    set range [sweep::crossing_range [crossings_file sweep12.md]]
    set result {}
    foreach bound [sweep::spread_bounds $statistics $range $sweep::bounds 4.5] {
        lappend result [dict get $bound row] [format %.2f [dict get $bound bound]] [dict get $bound met]
    }
    # 320 (1 - 4.5 * 0.05), 330 (1 - 4.5 * 0.025), 560 (1 + 4.5 * 0.1)
    set result
} -result {event_pulse 248.00 0 event_width 292.88 1 event_pulse_max 812.00 0}

test sweep-13 {a missing or empty crossings record fails, as does a missing row} -body {
    list [catch {sweep::crossing_range [file join [temporaryDirectory] nowhere.md]} one] [string match "*no crossings record*" $one] \
        [catch {sweep::crossing_range [values_file sweep13.md "# Crossings\n\n## event_path (x)\n"]} two] \
        [string match "*no event_path values*" $two] \
        [catch {sweep::spread_bounds {} {event_pulse {1 2 1}} {{event_width event_ns low 250}} 4.5} three] \
        [string match "*no event_width*" $three]
} -result {1 1 1 1 1 1}

test sweep-14 {a garbled crossings value fails} -body {
    sweep::crossing_range [values_file sweep14.md "## event_path (x)\n| event_pulse | tt | n/a | schematic |\n"]
} -returnCodes error -match glob -result {*has no value*}

test sweep-15 {an unmet bound counts as a miss and is listed} -body {
    set bound [dict create row event_pulse figure pulse_ns side low nominal 320.0 relative 0.05 bound 248.0 limit 250 met 0]
    set run [dict create bench event_path config c.toml verdicts {} failures {} values {} bounds [list $bound] spread 4.5]
    set lines [sweep::record Title "a generator" [list $run]]
    list [sweep::misses [list $run]] \
        [expr {"| event_pulse | 320.00 ns (lowest) | pulse_ns, 5.00% | 248.00 ns | at least 250 ns | no |" in $lines}]
} -result {1 1}

test sweep-16 {a bench the sweep does not have fails, and a section left out is carried} -body {
    set earlier [values_file sweep16.md "# Mismatch\n\n## core_write (d.toml)\n\n- row core_residual, met\n"]
    set entries {{c.toml event_path {pulse_ns}} {d.toml core_write {residual_pa}}}
    set selected [sweep::select $entries event_path]
    set runs [sweep::carry $earlier $entries $selected [list [dict create bench event_path config c.toml]]]
    list [catch {sweep::select $entries nothing} message] [llength $selected] [dict get [lindex $runs 1] config] \
        [expr {"- row core_residual, met" in [dict get [lindex $runs 1] carried]}]
} -result {1 1 d.toml 1}

file delete -force [file join [temporaryDirectory] sweep_samples] [file join [temporaryDirectory] sweep_none]

foreach name [glob -nocomplain -directory [temporaryDirectory] sweep*.csv sweep*.md] {
    file delete $name
}

cleanupTests
