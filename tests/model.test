# Tests of the channel model and its curve

package require tcltest 2.5
namespace import tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root scripts curve.tcl]

set scratch [file join $root build tests model]
file mkdir $scratch

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Typical parameters with a 15 fC packet on 100 fF and no growth or residual
set ideal {
    c_int              100e-15
    v_ref              0.35
    v_th               0.50
    v_out_min          0.20
    v_out_max          1.00
    q_packet           15e-15
    q_per_signal       0
    q_per_dark         0
    t_comp_rise        90e-9
    t_comp_fall        142e-9
    t_pulse            375e-9
    t_recovery         405e-9
    tau_settle         60e-9
    residual_per_dark  0
    noise_dark         24.8e-12
    dark_noise_at      4e-9
    noise_packet       0.05e-15
    noise_threshold    0.4e-3
    in_sag             0
    u_t                25e-3
}

# Write a parameter file from name and value pairs, with CHANGES applied
proc params_file {name changes {extra {}}} {
    set values $::ideal
    foreach {key value} $changes {
        if {$value eq "-"} {
            dict unset values $key
        } else {
            dict set values $key $value
        }
    }
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel "# Test parameters"
    dict for {key value} $values {
        puts $channel [format "%-18s %s" $key $value]
    }
    puts -nonewline $channel $extra
    close $channel
    return $path
}

# Compile the period bench once
set image [modelsim::compile [file join $scratch period.vvp] [list \
    [file join $root rtl chargecount_ctrl.sv] \
    [file join $root model chargecount_model.sv] \
    [file join $root model chargecount_channel.sv] \
    [file join $root model period_tb.sv]]]

# Run the period bench and return its event times after the signal starts
proc events {params signal} {
    set output [modelsim::run $::image [list +params=$params +dark=1e-9 +signal=$signal +noise=0]]
    if {[llength [modelsim::times $output ready]] != 1} {
        error "the controller did not reach acquisition"
    }
    return [modelsim::times $output event]
}

test model-1 {2 nA on a 15 fC packet gives one event every 7.5 us} -body {
    set period [modelsim::mean_period [events [params_file ideal.txt {}] 2e-9]]
    puts "    period [format %.6e $period] s"
    near $period 7.5e-6 7.5e-9
} -result 1

test model-2 {a doubled packet doubles the period} -body {
    set single [modelsim::mean_period [events [params_file ideal.txt {}] 2e-9]]
    set double [modelsim::mean_period [events [params_file double.txt {q_packet 30e-15}] 2e-9]]
    puts "    ratio [format %.5f [expr {$double / $single}]]"
    near [expr {$double / $single}] 2.0 0.002
} -result 1

test model-2a {IN's sag of 150 uV per nA lets a 1 nA copier lengthen the period by 0.6 %} -body {
    set plain [modelsim::mean_period [events [params_file ideal.txt {}] 2e-9]]
    set sagging [modelsim::mean_period [events [params_file sag.txt {in_sag 1.5e5}] 2e-9]]
    puts "    ratio [format %.5f [expr {$sagging / $plain}]]"
    near [expr {$sagging / $plain}] 1.006 0.0005
} -result 1

test model-3 {a signal of the wrong sign gives no events} -body {
    llength [events [params_file ideal.txt {}] -2e-9]
} -result 0

test model-4 {a missing parameter file fails} -body {
    events [file join $scratch nowhere.txt] 2e-9
} -returnCodes error -match glob -result {*cannot open parameter file*}

test model-5 {an unknown name fails} -body {
    events [params_file unknown.txt {} "c_feedback 10e-15\n"] 2e-9
} -returnCodes error -match glob -result {*unknown name c_feedback*}

test model-6 {a missing name fails} -body {
    events [params_file missing.txt {tau_settle -}] 2e-9
} -returnCodes error -match glob -result {*has no tau_settle*}

test model-7 {a garbled line fails} -body {
    list [catch {events [params_file garbled1.txt {} "v_th 0.5 V\n"] 2e-9} one] \
        [catch {events [params_file garbled2.txt {c_int 100f}] 2e-9} two] \
        [string match "*not 'name value'*" $one] [string match "*not 'name value'*" $two]
} -result {1 1 1 1}

test model-7a {a name without its value at the end of the file fails} -body {
    events [params_file novalue.txt {} "c_extra\n"] 2e-9
} -returnCodes error -match glob -result {*not 'name value'*}

test model-7b {comment and blank lines after the parameters are skipped} -body {
    set period [modelsim::mean_period [events [params_file comments.txt {} "# closing comment\n\n# and another\n"] 2e-9]]
    near $period 7.5e-6 7.5e-9
} -result 1

test model-8 {a name given twice fails} -body {
    events [params_file twice.txt {} "v_th 0.45\n"] 2e-9
} -returnCodes error -match glob -result {*v_th given twice*}

# Straight line of 11 points with the middle one or the first one moved by +2 counts
proc bent_line {moved} {
    set charges {}
    set counts {}
    for {set k 0} {$k <= 10} {incr k} {
        lappend charges [expr {$k * 15e-15}]
        lappend counts [expr {3 + 10 * $k + ($k == $moved ? 2 : 0)}]
    }
    return [list $charges $counts]
}

test model-9 {a point 2 counts off the middle gives 20/11 counts, in both orders} -body {
    lassign [bent_line 5] charges counts
    list [near [modelsim::inl $charges $counts] [expr {20.0 / 11}] 1e-9] \
        [near [modelsim::inl [lreverse $charges] [lreverse $counts]] [expr {20.0 / 11}] 1e-9]
} -result {1 1}

test model-10 {a point 2 counts off the end gives 15/11 counts, in both orders} -body {
    lassign [bent_line 0] charges counts
    list [near [modelsim::inl $charges $counts] [expr {15.0 / 11}] 1e-9] \
        [near [modelsim::inl [lreverse $charges] [lreverse $counts]] [expr {15.0 / 11}] 1e-9]
} -result {1 1}

test model-11 {the fitted charge per count is the line's} -body {
    lassign [bent_line -1] charges counts
    lassign [modelsim::fit $charges $counts] offset slope
    list [near $offset 3 1e-9] [near [expr {1.0 / $slope}] 1.5e-15 1e-24] \
        [near [modelsim::inl $charges $counts] 0 1e-9]
} -result {1 1 1}

test model-12 {a short or garbled curve fails} -body {
    list [catch {modelsim::inl {0 15e-15} {0 1}} one] [string match "*at least 3*" $one] \
        [catch {modelsim::inl {0 15e-15 30e-15} {0 x 2}} two] [string match "*no number*" $two] \
        [catch {modelsim::inl {0 15e-15 30e-15} {0 1}} three] [string match "*against*" $three]
} -result {1 1 1 1 1 1}

test model-13 {frame records are read in order and every frame must be there} -body {
    set good "frame 1 2e-11 3e-3 6.0e-14 4 60 1e-15 2e-15\nframe 0 1e-11 3e-3 3.0e-14 2 30 0 1e-15\ndone"
    set records [curve::frames $good 2]
    list [dict get [lindex $records 0] counts] [dict get [lindex $records 1] deposited_c] \
        [catch {curve::frames $good 3} short] [string match "*no count for frame 2*" $short] \
        [catch {curve::frames "frame 0 1e-11 3e-3 3.0e-14 two 30 0 0" 1} garbled] \
        [string match "*garbled*" $garbled]
} -result {2 6.0e-14 1 1 1 1}

test model-13a {the charge left on Cint is credited to the frame, with its sign} -body {
    set record [dict create counts 10 held_open 3e-15 held_close 9e-15]
    list [near [curve::credited_counts $record 15e-15] 10.4 1e-9] \
        [near [curve::credited_counts [dict create counts 10 held_open 9e-15 held_close 3e-15] 15e-15] 9.6 1e-9]
} -result {1 1}

test model-13b {a frame line without its held charges fails} -body {
    curve::frames "frame 0 1e-11 3e-3 3.0e-14 2 30\ndone" 1
} -returnCodes error -match glob -result {*garbled*}

test model-14 {a garbled event line fails} -body {
    modelsim::times "ready 1.67e-4\nevent 1.8e-4\nevent x\ndone" event
} -returnCodes error -match glob -result {*garbled 'event' line*}

cleanupTests
