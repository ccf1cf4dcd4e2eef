# Tests of the bench post-processing

package require tcltest 2.5
namespace import tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Run a post script's report in its own interpreter and return its figures
proc figures {script args} {
    set child [interp create]
    $child eval [list set argv0 none]
    $child eval [list source [file join $::root scripts $script]]
    $child eval {
        set printed {}
        rename puts original_puts
        proc puts {args} {
            if {[llength $args] == 1} {
                append ::printed [lindex $args 0] "\n"
            }
        }
    }
    set code [catch {$child eval report $args} message]
    set printed [$child eval {set printed}]
    interp delete $child
    if {$code} {
        error $message
    }
    set result [dict create]
    foreach line [split [string trim $printed] "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Write FILES (name and text pairs) into a fresh run folder
proc run_folder {name files} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    foreach {file text} $files {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

# Loop records: T = wu/s/(1 + s/p2) seen through injections whose
# source-to-load impedance ratio is 0.2
proc loop_record {unity_hz pole_hz} {
    set text " frequency tv tv ti ti\n"
    set ratio 0.2
    for {set k 0} {$k <= 100} {incr k} {
        set f [expr {$unity_hz * 10.0 ** (($k - 50) / 20.0)}]
        set x [expr {$f / $unity_hz}]
        set y [expr {$f / $pole_hz}]
        # T = 1 / (j x (1 + j y)) = 1 / (-x y + j x)
        set den [expr {($x * $y) ** 2 + $x ** 2}]
        set re [expr {-$x * $y / $den}]
        set im [expr {-$x / $den}]
        set tv_re [expr {$re * (1 + $ratio) + $ratio}]
        set tv_im [expr {$im * (1 + $ratio)}]
        set ti_re [expr {$re * (1 + 1 / $ratio) + 1 / $ratio}]
        set ti_im [expr {$im * (1 + 1 / $ratio)}]
        append text "$f $tv_re $tv_im $ti_re $ti_im\n"
    }
    return $text
}

test loop-1 {margin recovered through both injections} -body {
    # pole at the unity frequency: 51.8 degrees
    set folder [run_folder loop1 [list a.dat [loop_record 1e6 1e6]]]
    set result [figures post_loop.tcl $folder a.dat]
    near [dict get $result phase_margin_deg] 51.8 0.5
} -result 1

test loop-2 {the worse record is picked in either order} -body {
    # a pole four times higher gives 76.3 degrees
    set folder [run_folder loop2 [list a.dat [loop_record 1e6 1e6] b.dat [loop_record 1e6 4e6]]]
    set first [figures post_loop.tcl $folder {a.dat b.dat}]
    set second [figures post_loop.tcl $folder {b.dat a.dat}]
    list [near [dict get $first phase_margin_deg] 51.8 0.5] [near [dict get $second phase_margin_deg] 51.8 0.5] \
        [near [dict get $first pm_b_deg] 76.3 0.5]
} -result {1 1 1}

test loop-3 {a missing record fails} -body {
    set folder [run_folder loop3 {}]
    figures post_loop.tcl $folder a.dat
} -returnCodes error -match glob -result {*no table*}

test loop-4 {a record without the current injection fails} -body {
    set folder [run_folder loop4 [list a.dat " frequency tv tv\n 1 2 0\n 10 1 -1\n"]]
    figures post_loop.tcl $folder a.dat
} -returnCodes error -match glob -result {*no column ti*}

# Levels of a 10-bit count, least significant bit first
proc bits {value supply} {
    set levels {}
    for {set k 0} {$k < 10} {incr k} {
        lappend levels [expr {($value >> $k) & 1 ? $supply : 0.0}]
    }
    return $levels
}

# Lossless: event trains at known rates
proc train {rates} {
    set text " time v(event)\n 0 0\n"
    foreach {start stop rate} $rates {
        set t [expr {$start + 0.3 / $rate}]
        while {$t + 500e-9 < $stop} {
            append text "[expr {$t - 1e-9}] 0\n$t 1.2\n[expr {$t + 400e-9}] 1.2\n[expr {$t + 401e-9}] 0\n"
            set t [expr {$t + 1.0 / $rate}]
        }
    }
    return $text
}

test lossless-1 {a 2% larger packet over 2 to 5 nA reads 2%} -body {
    # 15 fC over 0.5 to 2 nA, 15.3 fC over 2 to 5 nA
    set f1 [expr {0.5e-9 / 15e-15}]
    set f2 [expr {2e-9 / 15e-15}]
    set f3 [expr {$f2 + 3e-9 / 15.3e-15}]
    set steps "supply 1.2\nstep 0 200e-6 0.5e-9\nstep 200e-6 300e-6 5e-9\nstep 300e-6 600e-6 2e-9\nframe 400e-6 600e-6 [bits 27 1.2]\n"
    set folder [run_folder lossless1 [list steps.txt $steps event.dat [train [list 0 200e-6 $f1 200e-6 300e-6 $f3 300e-6 600e-6 $f2]]]]
    set result [figures post_lossless.tcl $folder]
    list [near [dict get $result slope_error_pct] 2.0 0.05] [near [dict get $result count_error] 0.333 0.01] \
        [near [dict get $result charge_fc_0p5na] 15.0 0.01]
} -result {1 1 1}

test lossless-2 {a smaller packet over 2 to 5 nA reads as a magnitude} -body {
    set f1 [expr {0.5e-9 / 15e-15}]
    set f2 [expr {2e-9 / 15e-15}]
    set f3 [expr {$f2 + 3e-9 / 14.7e-15}]
    set steps "supply 1.2\nstep 0 200e-6 0.5e-9\nstep 200e-6 300e-6 5e-9\nstep 300e-6 600e-6 2e-9\nframe 400e-6 600e-6 [bits 27 1.2]\n"
    set folder [run_folder lossless2 [list steps.txt $steps event.dat [train [list 0 200e-6 $f1 200e-6 300e-6 $f3 300e-6 600e-6 $f2]]]]
    near [dict get [figures post_lossless.tcl $folder] slope_error_pct] 2.0 0.05
} -result 1

test lossless-3 {a step with too few events fails} -body {
    set steps "supply 1.2\nstep 0 20e-6 0.5e-9\nstep 200e-6 300e-6 5e-9\nstep 300e-6 600e-6 2e-9\nframe 400e-6 600e-6 [bits 27 1.2]\n"
    set folder [run_folder lossless3 [list steps.txt $steps event.dat [train [list 0 200e-6 33e3 200e-6 300e-6 300e3 300e-6 600e-6 133e3]]]]
    figures post_lossless.tcl $folder
} -returnCodes error -match glob -result {*three or more events*}

# Start-up: READY at 167 us, then OUT drifts at the given net current
proc startup_record {net} {
    set text " time v(ready) v(out) v(event)\n"
    for {set t 160e-6} {$t < 190e-6} {set t [expr {$t + 0.1e-6}]} {
        set ready [expr {$t >= 167e-6 ? 1.2 : 0.0}]
        set out [expr {$t >= 167e-6 ? 0.35 + $net / 100e-15 * ($t - 167e-6) : 0.35}]
        append text "$t $ready $out 0\n"
    }
    return $text
}

test startup-1 {READY time is printed when the net current is small} -body {
    set result [figures post_startup.tcl [run_folder startup1 [list startup.txt "supply 1.2\n" ready.dat [startup_record 50e-12]]]]
    list [near [dict get $result startup_us] 167 0.1] [near [dict get $result acquisition_net_pa] 50 2]
} -result {1 1}

test startup-2 {no start-up time while the net current is large} -body {
    set result [figures post_startup.tcl [run_folder startup2 [list startup.txt "supply 1.2\n" ready.dat [startup_record -500e-12]]]]
    list [dict exists $result startup_us] [near [dict get $result acquisition_net_pa] -500 5]
} -result {0 1}

test startup-3 {a run where READY never rises fails} -body {
    figures post_startup.tcl [run_folder startup3 [list startup.txt "supply 1.2\n" ready.dat " time v(ready) v(out) v(event)\n0 0 0.35 0\n1e-6 0 0.35 0\n"]]
} -returnCodes error -match glob -result {*never rises*}

# Command line: a post-script that can't run must exit non-zero and say
# why on its error output, which the test keeps
proc post_exit {script args} {
    global env
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    foreach {name value} $args {
        set env($name) $value
    }
    set code [catch {exec tclsh [file join $::root scripts $script] 2>@1} message]
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
    return [list $code [lindex [split $message "\n"] 0]]
}

test main-1 {a post-script without SIGNOFF_DIR exits non-zero} -body {
    post_exit post_lossless.tcl
} -result {1 {post_lossless: SIGNOFF_DIR is not set}}

test main-2 {a post-script whose run folder is empty exits non-zero} -body {
    lassign [post_exit post_lossless.tcl SIGNOFF_DIR [run_folder empty {}]] code message
    list $code [string match "*no record file*" $message]
} -result {1 1}

# Remove the scratch run folders
foreach folder [glob -nocomplain -directory [temporaryDirectory] -type d *] {
    file delete -force $folder
}

cleanupTests
