# Coupling report

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts coupling.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set netlist [coupling::read [file join $cases coupling_netlist.spice]]

test coupling-number-1 {SI suffixes and plain exponents} -body {
    list [coupling::number 0.12f] [coupling::number 120a] [coupling::number 1.5e-17] [coupling::number 3u]
} -result {1.2e-16 1.2e-16 1.5e-17 3e-6}

test coupling-number-2 {a garbled value fails} -body {
    coupling::number 1.2ff
} -returnCodes error -match glob -result {*no number*}

test coupling-pairs-1 {both orders and cases of a pair add up} -body {
    format %.3g [coupling::between $netlist IN PHI_D]
} -result 1e-16

test coupling-pairs-2 {the pair read the other way round} -body {
    format %.3g [coupling::between $netlist phi_d in]
} -result 1e-16

test coupling-pairs-3 {no extracted coupling is zero} -body {
    coupling::between $netlist EVENT IN
} -result 0.0

test coupling-mim-1 {a MIM on a continued line counts on both plates} -body {
    set mim [dict get $netlist mim]
    list [format %.3g [dict get $mim xcore_n]] [format %.3g [dict get $mim in]] [format %.3g [dict get $mim xcore_xdark_g]]
} -result {6e-13 6e-13 1.5e-13}

test coupling-effect-1 {IN counts against the 15 fC packet} -body {
    coupling::effect $netlist signal IN [expr {1e-16 * 1.2}]
} -result {0.800% of a packet}

test coupling-effect-2 {G's step and the copied current at 4 nA} -body {
    coupling::effect $netlist copier xcore_xdark_g [expr {1.5e-17 * 1.2}]
} -result {120.00 uV, 16.72 pA at 4 nA}

test coupling-effect-3 {a held node with no MIM fails} -body {
    coupling::effect $netlist held EVENT 1e-16
} -returnCodes error -match glob -result {*no MIM*}

test coupling-table-1 {each line against each victim, in order} -body {
    set rows [coupling::table $netlist {{PHI_D phi_d} {EVENT event}} {{IN in signal} {G xcore_xdark_g copier}} 1.2]
    lmap row $rows {list [lindex $row 0] [lindex $row 1] [format %.3g [lindex $row 3]]}
} -result {{PHI_D IN 1.2e-16} {PHI_D G 0} {EVENT IN 0} {EVENT G 1.8e-17}}

test coupling-read-1 {a missing netlist fails} -body {
    coupling::read [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*no netlist*}

test coupling-read-2 {a capacitor line with a missing value fails} -setup {
    set path [makeFile "* garbled\nCw1 PHI_D IN\n" garbled.spice]
} -body {
    coupling::read $path
} -cleanup {
    removeFile garbled.spice
} -returnCodes error -match glob -result {*no two-terminal*}

test coupling-read-3 {a netlist with no coupling fails} -setup {
    set path [makeFile "* none\nX1 a b cap_cmim l=1u w=1u\n" none.spice]
} -body {
    coupling::read $path
} -cleanup {
    removeFile none.spice
} -returnCodes error -match glob -result {*no coupling*}

cleanupTests
