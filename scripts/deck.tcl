# Command bench decks

package require Tcl 8.6

namespace eval deck {
    variable runs {}
    variable ended {}
}

# Value of an environment variable that signoff sets, failing when unset
proc deck::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# Read a whole file, failing when it is missing.
proc deck::read_file {path} {
    if {![file readable $path]} {
        error "deck: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Names of the subcircuits that a netlist defines, in lower case.
proc deck::subcircuits {text} {
    set names {}
    foreach {match name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# Parameters that the header sets, in lower case.
proc deck::header_parameters {text} {
    set names {}
    foreach {match body} [regexp -all -inline -line -nocase {^\s*\.param\s+(.*)$} $text] {
        foreach {match name} [regexp -all -inline {([A-Za-z_]\w*)\s*=} $body] {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# Compose a run deck from a bench template. The header and the netlist
# come first, because ngspice keeps the first definition of a subcircuit.
# The template's own copy of a parameter that the header sets is dropped,
# as is an include whose every subcircuit the netlist already holds. A
# channel without a core subcircuit, or a core without a darkmem one, is
# an extracted, flat cell, so probes into its instances take the flat
# names (xch.xcore.xdark.g becomes xch.xcore_xdark_g). The project's
# includes are read in, a nested one relative to its own file, and the
# logic's image is linked into FOLDER, because ngspice lowers the case of
# a sim_args path.
proc deck::compose {template header netlist root folder} {
    set header_text [read_file $header]
    set netlist_text [read_file $netlist]
    set context [dict create root $root folder $folder \
        defined [subcircuits $netlist_text] fixed [header_parameters $header_text]]
    set lines [split [read_file $template] "\n"]
    set out [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\""]
    lappend out {*}[body_lines [lrange $lines 1 end] $template $context]
    lappend out ".end"
    return [join $out "\n"]
}

# Lines of a deck or an include, with the project's includes read in
proc deck::body_lines {lines source context} {
    set root [dict get $context root]
    set defined [dict get $context defined]
    set flat {}
    if {"channel" in $defined && "core" ni $defined} {
        set flat xch
    } elseif {"core" in $defined && "darkmem" ni $defined} {
        set flat {x\w*core}
    }
    set out {}
    foreach line $lines {
        set trimmed [string trim $line]
        if {[string equal -nocase $trimmed ".end"]} {
            continue
        }
        if {[regexp -nocase {^\.param\s+([A-Za-z_]\w*)\s*=} $trimmed -> name]
                && [string tolower $name] in [dict get $context fixed]} {
            continue
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $trimmed -> path]} {
            if {[file pathtype $path] ne "absolute"} {
                set beside [file join [file dirname $source] $path]
                if {[file readable $beside]} {
                    set path $beside
                } else {
                    set path [file join $root $path]
                }
            }
            if {![file readable $path]} {
                error "deck: $source includes $path, which is missing"
            }
            set cells [subcircuits [read_file $path]]
            if {[llength $cells] > 0 && [llength [lmap cell $cells {if {$cell in $defined} continue; set cell}]] == 0} {
                continue
            }
            lappend out "* from $path"
            lappend out {*}[body_lines [split [read_file $path] "\n"] $path $context]
            continue
        }
        if {[regexp {sim_args\s*=\s*\[\s*"([^"]+)"} $line -> image]} {
            set image [string map [list {$ROOT} $root] $image]
            if {![file readable $image]} {
                error "deck: the logic image $image is missing"
            }
            set link [file join [dict get $context folder] logic.vvp]
            file delete $link
            file link -symbolic $link $image
            regsub {sim_args\s*=\s*\[\s*"[^"]+"} $line {sim_args=["./logic.vvp"} line
        }
        if {$flat ne ""} {
            set line [flat_names $line $flat]
        }
        lappend out $line
    }
    return $out
}

# Flatten the probes into the instances of an instance named by the
# pattern INSTANCE: xcore.xdark.g becomes xcore.xdark_g, as an extracted
# cell names its inner nets.
proc deck::flat_names {line instance} {
    set result ""
    set rest $line
    while {[regexp -nocase -indices "(?:^|\\W)(${instance}\\.)((?:x\[\\w\\\[\\\]\]*\\.)+)" $rest -> whole inner]} {
        lassign $inner start stop
        append result [string range $rest 0 [expr {$start - 1}]]
        append result [string map {. _} [string range $rest $start $stop]]
        set rest [string range $rest [expr {$stop + 1}] end]
    }
    return $result$rest
}

# Run ngspice on DECK in FOLDER, echo its output so that the caller sees
# every error, and fail on an exit code, an error line or one of the
# warnings after which ngspice goes on with a wrong value. Returns the
# output.
proc deck::simulate {deck folder} {
    set name [file rootname [file tail $deck]]
    puts "deck: running $name"
    set log [file join $folder $name.log]
    set start [pwd]
    cd $folder
    set code [catch {exec ngspice -b $deck >& $log} message]
    cd $start
    set output [read_file $log]
    puts $output
    if {$code} {
        error "deck: ngspice stopped on $name: $message"
    }
    check $name $output
    return $output
}

# Fail on an error line of OUTPUT or on a warning after which ngspice
# goes on with a wrong value
proc deck::check {name output} {
    set fatal {timestep too small|^error|simulation\(s\) aborted|no such vector|failed!|^warning from checkvalid|^warning: (upper|lower) limit|ic on non-existent node|unable to open|mismatched xspice|time reversal}
    if {[regexp -line -nocase "^.*($fatal).*\$" $output line]} {
        error "deck: $name: $line"
    }
}

# Run ngspice on several decks at once, each in its own folder, and wait
# for all of them. The output of each goes to NAME.log beside its deck,
# and a failed run's output is echoed. Fails when any run failed, after
# all have ended. Returns a dict of deck name to output and wall seconds.
proc deck::simulate_together {decks} {
    variable runs
    set runs [dict create]
    set start [pwd]

    # start every run
    foreach deck $decks {
        set name [file rootname [file tail $deck]]
        if {[dict exists $runs $name]} {
            error "deck: two decks named $name"
        }
        puts "deck: starting $name"
        cd [file dirname $deck]
        set code [catch {open |[list ngspice -b $deck 2>@1] r} channel]
        cd $start
        if {$code} {
            error "deck: ngspice did not start on $name: $channel"
        }
        fconfigure $channel -blocking 0
        dict set runs $name [dict create deck $deck channel $channel \
            started [clock milliseconds] output "" code 0 message ""]
        fileevent $channel readable [list deck::collect $name]
    }

    # wait for the last to end
    set open [llength $decks]
    while {$open > 0} {
        vwait [namespace current]::ended
        incr open -1
    }

    # write the logs, then fail on any run that failed
    set result [dict create]
    set failures {}
    dict for {name run} $runs {
        set output [dict get $run output]
        set log [file join [file dirname [dict get $run deck]] $name.log]
        set channel [open $log w]
        puts -nonewline $channel $output
        close $channel
        set code [dict get $run code]
        set message [dict get $run message]
        if {!$code} {
            set code [catch {check $name $output} message]
        }
        if {$code} {
            puts $output
            lappend failures $message
        }
        dict set result $name [dict create output $output wall [dict get $run wall]]
    }
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
    return $result
}

# Read what a run has printed; at its end, close it and note its exit
proc deck::collect {name} {
    variable runs
    variable ended
    set channel [dict get $runs $name channel]
    dict set runs $name output "[dict get $runs $name output][read $channel]"
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message]
    set wall [expr {([clock milliseconds] - [dict get $runs $name started]) / 1000.0}]
    dict set runs $name wall $wall
    if {$code} {
        dict set runs $name code 1
        dict set runs $name message "deck: ngspice stopped on $name: $message"
    }
    puts "deck: $name ended after [format %.0f $wall] s"
    set ended $name
}

# CPU seconds of a run from the closing 'rusage time' line.
proc deck::analysis_seconds {output} {
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $output -> seconds]
            || ![string is double -strict $seconds]} {
        error "deck: the run printed no analysis time"
    }
    return $seconds
}
