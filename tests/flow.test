# Tests of the flow's report reading

package require tcltest 2.5
namespace import tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set cases [file join $root tests cases]
set folders {}

# Read a case file
proc case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Write the flow's logs into a fresh folder: the real cases, with the
# slow and fast slack logs given as SLOW and FAST, and OVERRIDES (file
# name and text pairs) on top. An empty text leaves the file out.
proc logs {name {slow flow_slack_slow.log} {fast flow_slack_fast.log} {overrides {}}} {
    set path [file join [temporaryDirectory] $name]
    file delete -force $path
    file mkdir $path
    lappend ::folders $path
    set files [dict create \
        slack_slow.log [case $slow] \
        slack_fast.log [case $fast] \
        5_2_route.json [case flow_route.json] \
        6_report.json [case flow_finish.json]]
    set files [dict merge $files $overrides]
    dict for {file text} $files {
        if {$text eq ""} {
            continue
        }
        set channel [open [file join $path $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $path
}

# Printed figures of the flow's figures step on FOLDER
proc figures {folder} {
    set child [interp create]
    $child eval [list set argv0 none]
    $child eval [list source [file join $::root scripts flow.tcl]]
    $child eval {
        set printed {}
        rename puts original_puts
        proc puts {args} {
            if {[llength $args] == 1} {
                append ::printed [lindex $args 0] "\n"
            }
        }
    }
    set code [catch {$child eval [list flow::figures $folder]} message]
    set printed [$child eval {set printed}]
    interp delete $child
    if {$code} {
        error $message
    }
    set result [dict create]
    foreach line [split [string trim $printed] "\n"] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            error "unparsed line '$line'"
        }
        dict set result $name $value
    }
    return $result
}

# Pick some figures
proc pick {figures names} {
    set picked {}
    foreach name $names {
        lappend picked [dict get $figures $name]
    }
    return $picked
}

test flow-1 {real reports give the known figures} -body {
    pick [figures [logs known]] {
        setup_slack_ns hold_slack_ns drc_violations
        setup_slack_slow_ns hold_slack_fast_ns core_area_um2 cell_count
    }
} -result {78.6499 0.1242 0 78.6499 0.1242 14005.4 234}

test flow-2 {setup from the slow corner, hold from the fast one} -body {
    pick [figures [logs order]] {setup_slack_ns hold_slack_ns hold_slack_slow_ns}
} -result {78.6499 0.1242 0.3689}

test flow-3 {corners swapped: the worst follows the values} -body {
    pick [figures [logs swapped flow_slack_fast.log flow_slack_slow.log]] {
        setup_slack_ns hold_slack_ns setup_slack_fast_ns hold_slack_slow_ns
    }
} -result {78.6499 0.1242 78.6499 0.1242}

test flow-4 {negative slack keeps its sign} -body {
    set fast [string map {"max 79.3265" "max -0.0420"} [case flow_slack_fast.log]]
    set slow [string map {"min 0.3689" "min -1.2500"} [case flow_slack_slow.log]]
    pick [figures [logs negative flow_slack_slow.log flow_slack_fast.log \
        [list slack_fast.log $fast slack_slow.log $slow]]] {setup_slack_ns hold_slack_ns}
} -result {-0.0420 -1.2500}

test flow-5 {routing violations are read after the last pass} -body {
    set route [string map {{"detailedroute__route__drc_errors": 0} {"detailedroute__route__drc_errors": 3}} \
        [case flow_route.json]]
    dict get [figures [logs violations flow_slack_slow.log flow_slack_fast.log \
        [list 5_2_route.json $route]]] drc_violations
} -result 3

test flow-6 {a missing corner log fails} -body {
    figures [logs missing flow_slack_slow.log flow_slack_fast.log [list slack_fast.log ""]]
} -returnCodes error -match glob -result {no report *slack_fast.log}

test flow-7 {a slack that is not a number fails} -body {
    set slow [string map {"max 78.6499" "max INF"} [case flow_slack_slow.log]]
    figures [logs infinite flow_slack_slow.log flow_slack_fast.log [list slack_slow.log $slow]]
} -returnCodes error -match glob -result {*'INF' is not a max slack}

test flow-8 {a log without its hold line fails} -body {
    set fast [string map {"worst slack min 0.1242\n" ""} [case flow_slack_fast.log]]
    figures [logs cut flow_slack_slow.log flow_slack_fast.log [list slack_fast.log $fast]]
} -returnCodes error -match glob -result {*0 'min' slack lines, not one}

test flow-9 {a log with two setup lines fails} -body {
    set slow "[case flow_slack_slow.log]worst slack max 1.0000\n"
    figures [logs twice flow_slack_slow.log flow_slack_fast.log [list slack_slow.log $slow]]
} -returnCodes error -match glob -result {*2 'max' slack lines, not one}

test flow-10 {route metrics without the final count fail} -body {
    set route [string map {{"detailedroute__route__drc_errors": 0,} {}} [case flow_route.json]]
    figures [logs uncounted flow_slack_slow.log flow_slack_fast.log [list 5_2_route.json $route]]
} -returnCodes error -match glob -result {*no detailedroute__route__drc_errors}

test flow-11 {cut-off route metrics fail} -body {
    set route [string range [case flow_route.json] 0 80]
    figures [logs truncated flow_slack_slow.log flow_slack_fast.log [list 5_2_route.json $route]]
} -returnCodes error -match glob -result {*not a metrics file}

test flow-12 {a fractional violation count fails} -body {
    set route [string map {{"detailedroute__route__drc_errors": 0} {"detailedroute__route__drc_errors": 1.5}} \
        [case flow_route.json]]
    figures [logs fraction flow_slack_slow.log flow_slack_fast.log [list 5_2_route.json $route]]
} -returnCodes error -match glob -result {*'1.5' is not a count of violations}

test flow-13 {the script exits 1 without the flow's home} -body {
    set folder [file join [temporaryDirectory] nohome]
    file delete -force $folder
    lappend ::folders $folder
    set code [catch {
        exec env -u FLOW_HOME SIGNOFF_DIR=$folder tclsh [file join $root scripts flow.tcl]
    } message]
    list $code [string match "*FLOW_HOME is not set*" $message] [file exists $folder]
} -result {1 1 0}

# Remove the scratch folders
foreach folder $folders {
    file delete -force $folder
}

cleanupTests
