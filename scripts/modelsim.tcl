# Model simulation helpers

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval modelsim {}

# Compile SOURCES into the vvp image at IMAGE and return its path.
proc modelsim::compile {image sources} {
    if {[auto_execok iverilog] eq ""} {
        error "modelsim: iverilog is not on the path"
    }
    foreach source $sources {
        if {![file readable $source]} {
            error "modelsim: no source $source"
        }
    }
    file mkdir [file dirname $image]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "modelsim: iverilog failed on [file tail $image]:\n$message"
    }
    return $image
}

# Run IMAGE with PLUSARGS and return its output. Lines matching ECHO are
# printed as they arrive. A nonzero exit, a FATAL or ERROR line or a
# missing "done" line fails.
proc modelsim::run {image plusargs {echo {}}} {
    if {[auto_execok vvp] eq ""} {
        error "modelsim: vvp is not on the path"
    }
    if {![file readable $image]} {
        error "modelsim: no image $image"
    }
    set channel [open |[list vvp -n $image {*}$plusargs 2>@1] r]
    set lines {}
    while {[gets $channel line] >= 0} {
        lappend lines $line
        if {$echo ne {} && [regexp -- $echo $line]} {
            puts $line
            flush stdout
        }
    }
    set output [join $lines "\n"]
    if {[catch {close $channel} message]} {
        error "modelsim: [file tail $image] failed: $message\n[tail $output]"
    }
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR)\M.*$} $output found]} {
        error "modelsim: [file tail $image]: $found"
    }
    if {"done" ni $lines} {
        error "modelsim: [file tail $image] ended without 'done'\n[tail $output]"
    }
    return $output
}

# Last few lines of OUTPUT, for error messages
proc modelsim::tail {output} {
    join [lrange [split $output "\n"] end-5 end] "\n"
}

# Times of the lines "KIND T" in OUTPUT, in order.
proc modelsim::times {output kind} {
    set found {}
    foreach line [split $output "\n"] {
        if {[lindex [split $line] 0] ne $kind} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "modelsim: garbled '$kind' line: $line"
        }
        lappend found [lindex $line 1]
    }
    return $found
}

# Mean interval between event TIMES.
proc modelsim::mean_period {times} {
    if {[llength $times] < 2} {
        error "modelsim: a period needs two or more events, not [llength $times]"
    }
    expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1.0)}
}

# Check that XS and YS are equally long lists of at least MINIMUM numbers
proc modelsim::check_points {xs ys minimum} {
    if {[llength $xs] != [llength $ys]} {
        error "modelsim: [llength $xs] x values against [llength $ys] y values"
    }
    if {[llength $xs] < $minimum} {
        error "modelsim: [llength $xs] points, at least $minimum are needed"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value]} {
            error "modelsim: '$value' is no number"
        }
    }
}

# Least-squares straight line of YS against XS, as {offset slope}.
proc modelsim::fit {xs ys} {
    check_points $xs $ys 2
    set slope [measure::slope $xs $ys]
    set offset [expr {([tcl::mathop::+ {*}$ys] - $slope * [tcl::mathop::+ {*}$xs]) / double([llength $xs])}]
    return [list $offset $slope]
}

# Integral nonlinearity: the largest distance of YS from their
# least-squares line against XS. The line has its own offset, because the
# charge left on Cint between frames and the calibration's residual shift
# every count alike and are offset errors, not nonlinearity.
proc modelsim::inl {xs ys} {
    check_points $xs $ys 3
    lassign [fit $xs $ys] offset slope
    set worst 0.0
    foreach x $xs y $ys {
        set distance [expr {abs($y - $offset - $slope * $x)}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return $worst
}
