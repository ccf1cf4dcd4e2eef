# Frame controller testbench in Icarus

package require tcltest 2.5
namespace import tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

# Compile and run the self-checking testbench, returning its output
proc run_testbench {} {
    global root
    set build [file join $root build rtl]
    file mkdir $build
    set image [file join $build chargecount_ctrl_tb.vvp]
    exec iverilog -g2012 -o $image [file join $root rtl chargecount_ctrl.sv] \
        [file join $root tests rtl chargecount_ctrl_tb.sv] 2>@1
    return [exec vvp -n $image 2>@1]
}

test rtl-1 {the controller testbench reports no failure} -body {
    set output [run_testbench]
    puts [regsub -all -line {^} $output "    "]
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> passed failed]} {
        error "no closing line from the testbench"
    }
    list [expr {$passed > 0}] $failed
} -result {1 0}

cleanupTests
