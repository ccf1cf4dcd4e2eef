# Dark residual of the core alone

set here [file dirname [file normalize [info script]]]
source [file join $here darkres.tcl]

# Net input current after hold from the slopes of OUT at two test currents
proc report {folder} {
    set found [residual $folder]
    set net [dict get $found residual]
    puts "cint_ff = [format %.3f [expr {[dict get $found capacitance] * 1e15}]]"
    puts "residual_signed_pa = [format %.3f [expr {$net * 1e12}]]"
    puts "residual_pa = [format %.3f [expr {abs($net) * 1e12}]]"
}

measure::main [info script]
