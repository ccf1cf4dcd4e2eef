# Tests of the waveform measurements

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# Write a scratch file, removed after the tests, and return its path
proc scratch {name text} {
    makeFile [string trimright $text "\n"] $name
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# tables
test table-1 {reads a complex column into re and im} -body {
    set path [scratch t1.dat " frequency T T\n 1e3 0.5 -0.25\n 2e3 0.4 -0.3\n"]
    set table [measure::read_table $path]
    list [measure::column $table T] [measure::column $table T.im]
} -result {{0.5 0.4} {-0.25 -0.3}}

test table-2 {a missing table fails} -body {
    measure::read_table [file join [temporaryDirectory] nothing.dat]
} -returnCodes error -match glob -result {*no table*}

test table-3 {a garbled number fails} -body {
    measure::read_table [scratch t3.dat " time v(out)\n 0 0.1\n 1e-9 0.1x\n"]
} -returnCodes error -match glob -result {*no number*}

test table-4 {a short row fails} -body {
    measure::read_table [scratch t4.dat " time v(out)\n 0 0.1\n 1e-9\n"]
} -returnCodes error -match glob -result {*fields*}

test table-5 {a header alone fails} -body {
    measure::read_table [scratch t5.dat " time v(out)\n"]
} -returnCodes error -match glob -result {*no data*}

test table-6 {a missing column fails} -body {
    measure::column [dict create time {0 1}] v(out)
} -returnCodes error -match glob -result {*no column*}

# crossings
test crossings-1 {rising and falling edges are told apart} -body {
    set times {0 1 2 3 4 5}
    set values {0 1 1 0 0 1}
    list [measure::crossings $times $values 0.5 rise] [measure::crossings $times $values 0.5 fall]
} -result {{0.5 4.5} 2.5}

test crossings-2 {interpolates between samples} -body {
    measure::crossings {0 10} {0.0 1.0} 0.25 rise
} -result 2.5

test crossings-3 {an unknown edge fails} -body {
    measure::crossings {0 1} {0 1} 0.5 both
} -returnCodes error -match glob -result {*rise or fall*}

# worst
test worst-1 {picks the largest magnitude in either order} -body {
    list [measure::worst {0.2 -0.9 0.5}] [measure::worst {0.5 -0.9 0.2}] [measure::worst {-0.1 0.3}] [measure::worst {0.3 -0.1}]
} -result {0.9 0.9 0.3 0.3}

test worst-2 {no values fails} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*no values*}

# slope
test slope-1 {known slope with its sign} -body {
    list [measure::slope {0 1 2 3} {1 3 5 7}] [measure::slope {0 1 2 3} {7 5 3 1}]
} -result {2.0 -2.0}

test slope-2 {one point fails} -body {
    measure::slope {1} {2}
} -returnCodes error -match glob -result {*two or more*}

# phase margin of T = wu/s / (1 + s/wu): 51.83 degrees at 0.786 wu
proc loop_gain {unity_hz sign} {
    set pi [expr {acos(-1.0)}]
    set frequencies {}
    set re {}
    set im {}
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {$unity_hz * 10.0 ** (($k - 60) / 20.0)}]
        set x [expr {$f / $unity_hz}]
        # 1 / (j x (1 + j x)) = 1 / (-x^2 + j x)
        set den [expr {$x ** 4 + $x ** 2}]
        lappend frequencies $f
        lappend re [expr {-$sign * ($x ** 2) / $den}]
        lappend im [expr {-$sign * $x / $den}]
    }
    list $frequencies $re $im
}

test margin-1 {known phase margin and unity frequency} -body {
    lassign [loop_gain 1e6 1] f re im
    set result [measure::phase_margin $f $re $im]
    list [near [dict get $result margin_deg] 51.83 0.5] [near [dict get $result unity_hz] 0.786e6 0.02e6]
} -result {1 1}

test margin-2 {a loop gain of the wrong sign fails} -body {
    lassign [loop_gain 1e6 -1] f re im
    measure::phase_margin $f $re $im
} -returnCodes error -match glob -result {*negative feedback*}

test margin-3 {a loop gain that never reaches unity fails} -body {
    measure::phase_margin {1 10 100} {0.5 0.4 0.3} {0 -0.1 -0.2}
} -returnCodes error -match glob -result {*never falls*}

test margin-4 {lists of unequal length fail} -body {
    measure::phase_margin {1 10 100} {2 1} {0 0 0}
} -returnCodes error -match glob -result {*differ*}

test margin-5 {a real DC gain of either sign} -body {
    # T = 1000 / (1 + s/p)(1 + s/(1000 p)) has its two poles 60 dB apart
    set frequencies {}
    set re {}
    set im {}
    for {set k 0} {$k <= 160} {incr k} {
        set x [expr {10.0 ** (($k - 40) / 20.0)}]
        # (1 + j x)(1 + j x / 1000) = 1 - x^2/1000 + j 1.001 x
        set a [expr {1.0 - ($x ** 2) / 1000.0}]
        set b [expr {1.001 * $x}]
        set den [expr {$a ** 2 + $b ** 2}]
        lappend frequencies $x
        lappend re [expr {1000.0 * $a / $den}]
        lappend im [expr {-1000.0 * $b / $den}]
    }
    set margin [dict get [measure::phase_margin $frequencies $re $im] margin_deg]
    set inverted {}
    foreach value $re { lappend inverted [expr {-$value}] }
    set negative_im {}
    foreach value $im { lappend negative_im [expr {-$value}] }
    list [near $margin 51.8 1.0] [catch {measure::phase_margin $frequencies $inverted $negative_im}]
} -result {1 1}

# Middlebrook: with TV = TI = T the result is T
test middlebrook-1 {equal injections give the loop gain back} -body {
    # TV = T*(1 + 1/(T+1)) ... use the identity for TV = TI = 3: (9 - 1) / (3 + 3 + 2) = 1
    measure::middlebrook {3.0 0.0} {3.0 0.0}
} -result {1.0 0.0}

test middlebrook-2 {one-sided injections recover T} -body {
    # voltage injection into an ideal load gives TV = T; a current injection
    # into the same point sees TI -> infinity, so the result tends to TV
    lassign [measure::middlebrook {4.0 -2.0} {1e9 0.0}] re im
    list [near $re 4.0 1e-6] [near $im -2.0 1e-6]
} -result {1 1}

# PWL charge
test pwl-1 {charge of a trapezoid and of part of it} -body {
    set pairs {0 0 1e-9 10e-9 3e-9 10e-9 4e-9 0}
    list [near [measure::pwl_charge $pairs 0 10e-9] 30e-18 1e-21] \
         [near [measure::pwl_charge $pairs 1e-9 2e-9] 10e-18 1e-21]
} -result {1 1}

test pwl-2 {reads a PWL include} -body {
    set path [scratch p.inc "* packets\nIdet in 0 PWL(0 0\n+ 1e-9 10e-9\n+ 3e-9 10e-9 4e-9 0)\n"]
    measure::read_pwl $path
} -result {0 0 1e-9 10e-9 3e-9 10e-9 4e-9 0}

test pwl-3 {a PWL whose time goes back fails} -body {
    measure::read_pwl [scratch p3.inc "I1 a b PWL(0 0 2e-9 1 1e-9 0)\n"]
} -returnCodes error -match glob -result {*does not increase*}

test pwl-3b {a PWL whose time repeats fails} -body {
    measure::read_pwl [scratch p3b.inc "I1 a b PWL(0 0 2e-9 1 2e-9 0)\n"]
} -returnCodes error -match glob -result {*does not increase*}

test pwl-4 {a file without PWL fails} -body {
    measure::read_pwl [scratch p4.inc "I1 a b 1n\n"]
} -returnCodes error -match glob -result {*no PWL*}

# frame errors
test frames-1 {a lost count shows in its frame} -body {
    # 15 fC a count: frames of 10, 20 and 30 counts, the second loses one
    set result [measure::frame_errors {10 19 30} {150e-15 300e-15 450e-15}]
    set errors [dict get $result errors]
    list [near [lindex $errors 1] -0.667 0.01] [near [dict get $result charge_per_event] 15.254e-15 0.01e-15]
} -result {1 1}

test frames-2 {a garbled count fails} -body {
    measure::frame_errors {10 x} {1e-15 2e-15}
} -returnCodes error -match glob -result {*no count*}

test frames-3 {no events fails} -body {
    measure::frame_errors {0 0} {1e-15 2e-15}
} -returnCodes error -match glob -result {*no events*}

# bus value
test bus-1 {bit order is least significant first} -body {
    list [measure::bus_value {1.2 0 0 0} 1.2] [measure::bus_value {0 0 0 1.2} 1.2]
} -result {1 8}

test bus-2 {an undecided level fails} -body {
    measure::bus_value {1.2 0.6} 1.2
} -returnCodes error -match glob -result {*neither*}

cleanupTests
