# Tests of the channel logic benches

package require tcltest 2.5
namespace import tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root scripts logic.tcl]

set logic_output {logic_tb: calibration
FAIL    12.300 us count holds the frame's EVENT edges: count 3, 4 EVENT edges in the frame
FAIL    14.100 us frame of 1100 events saturates: count 76, 1100 EVENT edges
failures 2
checks 5901
}

set reset_output {logic_reset_tb: power-up
UNKNOWN     0.050 us count xxxxxxxxxx
unknown_outputs 1
failures 0
checks 650
}

# Fresh scratch folder
proc folder {name} {
    set path [file join [temporaryDirectory] $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc remove_folder {name} {
    file delete -force [file join [temporaryDirectory] $name]
}

test logic-1 {closing lines of the logic bench} -body {
    logic::closing logic_tb $logic_output {failures checks}
} -result {failures 2 checks 5901}

test logic-2 {closing lines of the reset bench} -body {
    logic::closing logic_reset_tb $reset_output {unknown_outputs failures checks}
} -result {unknown_outputs 1 failures 0 checks 650}

test logic-3 {figures add up over both benches} -body {
    set results [dict create \
        logic_tb [logic::closing logic_tb $logic_output {failures checks}] \
        logic_reset_tb [logic::closing logic_reset_tb $reset_output {unknown_outputs failures checks}]]
    logic::summary $results
} -result {failures 2 unknown_outputs 1 checks 6551}

test logic-4 {a missing closing line fails} -body {
    logic::closing logic_tb [string map {"failures 2\n" ""} $logic_output] {failures checks}
} -returnCodes error -match glob -result {*printed no 'failures' line*}

test logic-5 {a garbled closing line fails} -body {
    set failed {}
    foreach line {"failures 2x" "failures = 2" "failures" "failures -2" "failures 2 3"} {
        set output [string map [list "failures 2\n" "$line\n"] $logic_output]
        lappend failed [catch {logic::closing logic_tb $output {failures checks}}]
    }
    set failed
} -result {1 1 1 1 1}

test logic-6 {a repeated closing line fails} -body {
    logic::closing logic_tb "$logic_output\nchecks 5901\n" {failures checks}
} -returnCodes error -match glob -result {*printed 2 'checks' lines*}

test logic-7 {a bench without checks fails} -body {
    set output [string map {"checks 5901" "checks 0"} $logic_output]
    logic::summary [dict create logic_tb [logic::closing logic_tb $output {failures checks}]]
} -returnCodes error -match glob -result {*logic_tb printed no checks*}

test logic-8 {a bench that does not compile fails} -body {
    logic::simulate [folder logic8] logic_tb [list [file join $root tests cases no_such_bench.sv]] \
        [file join $root tests cases model_params.txt]
} -cleanup {
    remove_folder logic8
} -returnCodes error -match glob -result {*logic_tb does not compile*}

test logic-9 {a bench that stops on an error fails despite its closing lines} -body {
    logic::simulate [folder logic9] logic_fatal_tb [list [file join $root tests cases logic_fatal_tb.sv]] \
        [file join $root tests cases model_params.txt]
} -cleanup {
    remove_folder logic9
} -returnCodes error -match glob -result {*logic_fatal_tb failed*}

test logic-10 {both benches pass on the controller and the model} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [folder logic10]
} -body {
    puts "    running scripts/logic.tcl"
    set output [exec tclsh [file join $root scripts logic.tcl] 2>@1]
    puts [regsub -all -line {^} $output "    "]
    set figures {}
    foreach name {failures unknown_outputs checks} {
        if {![regexp -line "^$name = (\\d+)\$" $output -> value]} {
            error "no '$name' line from logic.tcl"
        }
        lappend figures $value
    }
    lassign $figures failures unknown checks
    list $failures $unknown [expr {$checks > 0}]
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
    remove_folder logic10
} -result {0 0 1}

cleanupTests
