# Channel logic benches

package require Tcl 8.6

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # closing lines that each bench prints once
    variable benches {
        logic_tb       {failures checks}
        logic_reset_tb {unknown_outputs failures checks}
    }
}

# Read the closing lines NAMES ("name N", each exactly once) from a bench's
# OUTPUT into a dict
proc logic::closing {bench output names} {
    set figures [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^${name}\\M.*\$" $output]
        if {[llength $lines] == 0} {
            error "logic: $bench printed no '$name' line"
        }
        if {[llength $lines] > 1} {
            error "logic: $bench printed [llength $lines] '$name' lines"
        }
        set line [lindex $lines 0]
        if {![regexp "^$name (\\d+)\$" $line -> value]} {
            error "logic: $bench printed a garbled line '$line'"
        }
        dict set figures $name [scan $value %d]
    }
    return $figures
}

# Add up the figures of every bench (a dict of bench and figures); a bench
# without checks fails
proc logic::summary {results} {
    if {[dict size $results] == 0} {
        error "logic: no bench results"
    }
    set totals [dict create failures 0 unknown_outputs 0 checks 0]
    dict for {bench figures} $results {
        if {![dict exists $figures checks] || [dict get $figures checks] == 0} {
            error "logic: $bench printed no checks"
        }
        dict for {name value} $figures {
            dict incr totals $name $value
        }
    }
    return $totals
}

# Compile a bench with its SOURCES, run it on the model's PARAMETERS file
# and return its output. The log stays in FOLDER.
proc logic::simulate {folder bench sources parameters} {
    set image [file join $folder $bench.vvp]
    file delete $image
    puts "logic: compiling $bench"
    if {[catch {exec iverilog -g2012 -s $bench -o $image {*}$sources 2>@1} message]} {
        error "logic: $bench does not compile\n$message"
    }

    # Run with every random term off and a fixed seed
    puts "logic: running $bench"
    set code [catch {exec vvp -n $image +params=$parameters +noise=0 +seed=1 2>@1} output]
    set channel [open [file join $folder $bench.log] w]
    puts $channel $output
    close $channel
    if {$code} {
        error "logic: $bench failed\n$output"
    }
    return $output
}

# Run both benches and print their summed figures
proc logic::main {} {
    global env
    variable root
    variable benches
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder
    set parameters [file join $root tests cases model_params.txt]
    if {![file readable $parameters]} {
        error "logic: no model parameters $parameters"
    }

    set results [dict create]
    dict for {bench names} $benches {
        set sources [list [file join $root rtl chargecount_ctrl.sv] \
                         [file join $root model chargecount_model.sv] \
                         [file join $root model chargecount_channel.sv] \
                         [file join $root benches $bench.sv]]
        set output [simulate $folder $bench $sources $parameters]
        puts [regsub -all -line {^} $output "    "]
        dict set results $bench [closing $bench $output $names]
    }

    set totals [summary $results]
    puts "failures = [dict get $totals failures]"
    puts "unknown_outputs = [dict get $totals unknown_outputs]"
    puts "checks = [dict get $totals checks]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr $message
        exit 1
    }
}
