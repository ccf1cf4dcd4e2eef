# Stock flow of the frame controller

package require Tcl 8.6
package require json

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {slow fast}
}

# Return the text of the report at PATH
proc flow::read_text {path} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return the worst setup (max) and hold (min) slack in one corner's log, in ns
proc flow::corner_slack {path} {
    set text [read_text $path]
    set slack [dict create]
    foreach check {max min} {
        set lines [regexp -all -inline -line "^worst slack $check +(.*)$" $text]
        if {[llength $lines] != 2} {
            error "$path: [expr {[llength $lines] / 2}] '$check' slack lines, not one"
        }
        set value [string trim [lindex $lines 1]]
        if {![regexp {^-?[0-9]+\.[0-9]+$} $value]} {
            error "$path: '$value' is not a $check slack"
        }
        dict set slack $check $value
    }
    return $slack
}

# Return the least of the values in a dict of corners
proc flow::worst {slacks} {
    if {[dict size $slacks] == 0} {
        error "no corner to take a worst slack from"
    }
    set least {}
    dict for {corner value} $slacks {
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    return $least
}

# Return the value of KEY in the metrics file at PATH
proc flow::metric {path key} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} metrics]} {
        error "$path: not a metrics file"
    }
    if {![dict exists $metrics $key]} {
        error "$path: no $key"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        error "$path: $key is '$value', not a number"
    }
    return $value
}

# Print the figures from the flow's logs in FOLDER
proc flow::figures {folder} {
    variable corners
    set setup [dict create]
    set hold [dict create]
    foreach corner $corners {
        set slack [corner_slack [file join $folder slack_$corner.log]]
        dict set setup $corner [dict get $slack max]
        dict set hold $corner [dict get $slack min]
    }

    # Read violations after the router's last pass
    set route [file join $folder 5_2_route.json]
    set violations [metric $route detailedroute__route__drc_errors]
    if {![string is integer -strict $violations] || $violations < 0} {
        error "$route: '$violations' is not a count of violations"
    }

    # Read size
    set finish [file join $folder 6_report.json]
    set core [metric $finish finish__design__core__area]
    set area [metric $finish finish__design__instance__area__stdcell]
    set cells [metric $finish finish__design__instance__count__stdcell]

    puts "setup_slack_ns = [worst $setup]"
    puts "hold_slack_ns = [worst $hold]"
    puts "drc_violations = $violations"
    foreach corner $corners {
        puts "setup_slack_${corner}_ns = [dict get $setup $corner]"
        puts "hold_slack_${corner}_ns = [dict get $hold $corner]"
    }
    puts "core_area_um2 = [format %.1f $core]"
    puts "cell_area_um2 = [format %.1f $area]"
    puts "cell_count = [format %.0f $cells]"
}

# Run COMMAND for TASK, append its output to LOG and show each stage as it
# starts. Return the CPU seconds that the flow's steps report.
proc flow::stream {task command log} {
    set output [open $log a]
    set pipe [open |[list {*}$command 2>@1] r]
    set seconds 0.0
    while {[gets $pipe line] >= 0} {
        puts $output $line
        if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} {
            puts "flow: $stage"
            flush stdout
        }
        if {[regexp {CPU time: user ([0-9.]+) sys ([0-9.]+)} $line -> user system]} {
            set seconds [expr {$seconds + $user + $system}]
        }
    }
    close $output
    if {[catch {close $pipe}]} {
        error "$task failed; see $log"
    }
    return $seconds
}

# Value of a setting from the environment
proc flow::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# Run the flow afresh, time each corner, then print the figures
proc flow::run {} {
    variable root
    variable corners
    global env
    set started [clock milliseconds]
    set home [setting FLOW_HOME]
    setting PDK_ROOT

    # Choose the work folder and the cores
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set base $env(SIGNOFF_DIR)
    } else {
        set base [file join [pwd] build flow]
    }
    set work [file join [file normalize $base] orfs]
    if {[info exists env(NUM_CORES)] && $env(NUM_CORES) ne ""} {
        set cores $env(NUM_CORES)
    } else {
        set cores [exec nproc]
    }
    if {![string is integer -strict $cores] || $cores < 1} {
        error "NUM_CORES is '$cores', not a count of cores"
    }

    # Start from an empty folder, so that no stale step is reused
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    set make [list make -C $home DESIGN_CONFIG=[file join $root flow config.mk] \
                  WORK_HOME=$work NUM_CORES=$cores]

    # Run the flow to the final layout
    puts "flow: running in $work on $cores cores"
    flush stdout
    set seconds [stream "the flow" [list {*}$make finish] $log]

    # Time each corner in a session of its own on the final layout.
    # The script stops short of the flow's make lvs, which fails as installed.
    foreach corner $corners {
        puts "flow: timing the $corner corner"
        flush stdout
        stream "timing at $corner" [list {*}$make run RUN_SCRIPT=[file join $root flow slack.tcl] \
            SLACK_CORNER=$corner RUN_LOG_NAME_STEM=slack_$corner] $log
    }

    figures [file join $work logs ihp-sg13g2 chargecount_ctrl base]
    puts "flow_cpu_s = [format %.1f $seconds]"
    puts "wall_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::run} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
