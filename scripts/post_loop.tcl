# Phase margin of loop-gain records

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Loop gain of one record from its two injections
proc loop_margin {path} {
    set table [measure::read_table $path]
    set frequencies [measure::column $table frequency]
    set re {}
    set im {}
    foreach a [measure::column $table tv] b [measure::column $table tv.im] \
            c [measure::column $table ti] d [measure::column $table ti.im] {
        lassign [measure::middlebrook [list $a $b] [list $c $d]] x y
        lappend re $x
        lappend im $y
    }
    measure::phase_margin $frequencies $re $im
}

# Worst margin over the records named on the command line
proc report {folder names} {
    if {[llength $names] == 0} {
        error "post_loop: name one or more loop records"
    }
    set worst {}
    foreach name $names {
        set result [loop_margin [file join $folder $name]]
        set margin [dict get $result margin_deg]
        puts "pm_[file rootname $name]_deg = [format %.3f $margin]"
        if {$worst eq "" || $margin < [dict get $worst margin_deg]} {
            set worst $result
        }
    }
    puts "phase_margin_deg = [format %.3f [dict get $worst margin_deg]]"
    puts "unity_gain_hz = [format %.6g [dict get $worst unity_hz]]"
}

measure::main [info script] list
