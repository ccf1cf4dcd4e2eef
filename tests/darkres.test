# Tests of the dark residual bench

package require tcltest 2.5
namespace import tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Load the bench's procedures into a child interpreter
proc bench {} {
    set child [interp create]
    $child eval [list set argv0 none]
    $child eval [list source [file join $::root scripts darkres.tcl]]
    $child eval {
        set printed {}
        rename puts original_puts
        proc puts {args} {
            if {[llength $args] == 1} {
                append ::printed [lindex $args 0] "\n"
            }
        }
    }
    return $child
}

# Printed figures of the bench's figures step on FOLDER
proc figures {folder} {
    set child [bench]
    set code [catch {$child eval [list figures $folder]} message]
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

# Write FILES (name and text pairs) into a fresh folder
proc folder {name files} {
    set path [file join [temporaryDirectory] $name]
    file delete -force $path
    file mkdir $path
    foreach {file text} $files {
        set channel [open [file join $path $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $path
}

# OUT ramps at (test + residual) / 100 fF, with one dump of 150 mV
proc ramp {residual} {
    set text " time v(out) v(event)\n"
    set out 0.35
    foreach {start stop current} {0 40e-6 0.5e-9 40e-6 80e-6 1e-9} {
        for {set t $start} {$t < $stop} {set t [expr {$t + 0.25e-6}]} {
            set out [expr {$out + ($current + $residual) / 100e-15 * 0.25e-6}]
            set event 0.0
            if {$out > 0.5} {
                set out [expr {$out - 0.15}]
                set event 1.2
            }
            append text "$t $out $event\n"
        }
    }
    return $text
}

# Noise records: 4 nA through a copier at n UT = 28.7 mV, 200 uV on G
proc noise_records {} {
    set gm [expr {4e-9 / 28.7e-3}]
    return "copier 4e-9 $gm\ncheck_ktc 6.1e-5\ngate_rms 200e-6\ncheck_rms 6.12e-5\n"
}

set tests "supply 1.2\ntest 0 40e-6 0.5e-9\ntest 40e-6 80e-6 1e-9\n"

test darkres-1 {a known residual of either sign} -body {
    set positive [figures [folder darkres1 [list tests.txt $tests out.dat [ramp 30e-12] noise.txt [noise_records]]]]
    set negative [figures [folder darkres2 [list tests.txt $tests out.dat [ramp -30e-12] noise.txt [noise_records]]]]
    list [near [dict get $positive residual_signed_pa] 30 1] [near [dict get $negative residual_signed_pa] -30 1] \
        [near [dict get $negative residual_pa] 30 1] [near [dict get $positive cint_ff] 100 1]
} -result {1 1 1 1}

test darkres-2 {frozen noise is the gate noise times the copier's gm} -body {
    set result [figures [folder darkres3 [list tests.txt $tests out.dat [ramp 30e-12] noise.txt [noise_records]]]]
    # 200 uV times 139.4 nS is 27.87 pA, 83.6 pA at 3 sigma
    list [near [dict get $result noise_rms_pa] 27.87 0.05] [near [dict get $result noise_3sigma_pa] 83.62 0.1] \
        [near [dict get $result calibration_pa] 113.62 1] [near [dict get $result copier_nut_mv] 28.7 0.01]
} -result {1 1 1 1}

test darkres-3 {a negative residual adds its magnitude to the noise} -body {
    set result [figures [folder darkres4 [list tests.txt $tests out.dat [ramp -30e-12] noise.txt [noise_records]]]]
    near [dict get $result calibration_pa] 113.62 1
} -result 1

test darkres-4 {a single test window fails} -body {
    figures [folder darkres5 [list tests.txt "supply 1.2\ntest 0 40e-6 0.5e-9\n" out.dat [ramp 0] noise.txt [noise_records]]]
} -returnCodes error -match glob -result {*two test windows*}

test darkres-5 {a missing gate record fails} -body {
    set text [regsub {gate_rms [^\n]*\n} [noise_records] {}]
    figures [folder darkres6 [list tests.txt $tests out.dat [ramp 0] noise.txt $text]]
} -returnCodes error -match glob -result {*no 'gate_rms' record*}

test darkres-6 {a garbled noise number fails} -body {
    set text [string map {"gate_rms 200e-6" "gate_rms 200e-6u"} [noise_records]]
    figures [folder darkres7 [list tests.txt $tests out.dat [ramp 0] noise.txt $text]]
} -returnCodes error -match glob -result {*is no number*}

test darkres-7 {a switch far from kT/C fails} -body {
    set text [string map {"check_rms 6.12e-5" "check_rms 1.5e-5"} [noise_records]]
    figures [folder darkres8 [list tests.txt $tests out.dat [ramp 0] noise.txt $text]]
} -returnCodes error -match glob -result {*kT/C check*}

test darkres-8 {a missing noise file fails} -body {
    figures [folder darkres9 [list tests.txt $tests out.dat [ramp 0]]]
} -returnCodes error -match glob -result {*no record file*}

# Decks: a template, a header and a netlist
proc template {} {
    return "* Bench title\n.include circuits/fixture.inc\n.include circuits/core.spice\n.param idark=4n\n.param keep=1\nXCORE a b core\n.model frame_logic d_cosim simulation=\"ivlng\" sim_args=\[\"\$ROOT/build/logic.vvp\"\]\n.control\nmeas tran g find v(xcore.xdark.g) at=1u\nlet x = v(xch.xcore.xctia.n)\n.endc\n.end\n"
}

proc deck_root {name netlist} {
    set root [folder $name [list header.spice ".temp 0\n.param vdd=1.08 idark=0.5n\n" netlist.spice $netlist]]
    file mkdir [file join $root circuits] [file join $root build] [file join $root run]
    close [open [file join $root build logic.vvp] w]
    set channel [open [file join $root circuits core.spice] w]
    puts $channel "* Core\n.include ctia.spice\n.subckt core a b\nXCTIA a b ctia\n.ends core"
    close $channel
    set channel [open [file join $root circuits ctia.spice] w]
    puts $channel "* CTIA\n.subckt ctia a b\nR1 a b 1k\n.ends ctia"
    close $channel
    set channel [open [file join $root circuits fixture.inc] w]
    puts $channel "* Fixture\nXFIX a b fixture_cell\n.model inner d_cosim simulation=\"ivlng\" sim_args=\[\"\$ROOT/build/logic.vvp\"\]"
    close $channel
    set channel [open [file join $root bench.sp] w]
    puts -nonewline $channel [template]
    close $channel
    return $root
}

proc compose {root} {
    set child [bench]
    set code [catch {$child eval [list deck::compose [file join $root bench.sp] [file join $root header.spice] \
        [file join $root netlist.spice] $root [file join $root run]]} text]
    interp delete $child
    if {$code} {
        error $text
    }
    return $text
}

test deck-1 {the header and netlist come first, and the header's parameters win} -body {
    set top [deck_root deck1 ".subckt ctia a b\n.ends\n"]
    set lines [split [compose $top] "\n"]
    list [lindex $lines 0] [string match "*header.spice*" [lindex $lines 1]] [string match "*netlist.spice*" [lindex $lines 2]] \
        [expr {".param idark=4n" in $lines}] [expr {".param keep=1" in $lines}] [lindex $lines end]
} -result {{* Bench title} 1 1 0 1 .end}

test deck-2 {includes are read in and the logic image is linked, also from an include} -body {
    set top [deck_root deck2 ".subckt ctia a b\n.ends\n"]
    set text [compose $top]
    list [string match "*XFIX a b fixture_cell*" $text] [regexp -line {^\.include .*fixture\.inc} $text] \
        [regexp -all {sim_args=\["\./logic\.vvp"\]} $text] [string match "*ROOT*" $text] \
        [file exists [file join $top run logic.vvp]]
} -result {1 0 2 0 1}

test deck-3 {a schematic core in the netlist drops the template's include and keeps the probes} -body {
    set top [deck_root deck3 ".subckt darkmem a b\n.ends\n.subckt core a b\nXDARK a b darkmem\n.ends\n"]
    set text [compose $top]
    list [string match "*core.spice*" $text] [string match "*v(xcore.xdark.g)*" $text]
} -result {0 1}

test deck-4 {an extracted core takes flat probe names} -body {
    set top [deck_root deck4 ".subckt core a b\nM1 a b a a sg13_lv_nmos\n.ends\n"]
    set text [compose $top]
    list [string match "*v(xcore.xdark_g)*" $text] [string match "*v(xch.xcore.xctia_n)*" $text]
} -result {1 1}

test deck-8 {an extracted channel takes flat probe names under its instance, and a core beside it is read in with its own includes} -body {
    set top [deck_root deck8 ".subckt channel a b\nM1 a b a a sg13_lv_nmos\n.ends\n"]
    set text [compose $top]
    list [string match "*v(xch.xcore_xctia_n)*" $text] [string match "*v(xcore.xdark.g)*" $text] \
        [string match "*.subckt core a b*" $text] [string match "*R1 a b 1k*" $text]
} -result {1 1 1 1}

test deck-9 {a schematic channel keeps every probe and drops the includes it holds} -body {
    set top [deck_root deck9 ".subckt ctia a b\n.ends\n.subckt darkmem a b\n.ends\n.subckt core a b\n.ends\n.subckt channel a b\nXCORE a b core\n.ends\n"]
    set text [compose $top]
    list [string match "*v(xch.xcore.xctia.n)*" $text] [string match "*core.spice*" $text]
} -result {1 0}

test deck-5 {a missing include fails} -body {
    set top [deck_root deck5 ".subckt ctia a b\n.ends\n"]
    file delete [file join $top circuits fixture.inc]
    compose $top
} -returnCodes error -match glob -result {*fixture.inc, which is missing*}

test deck-6 {a missing logic image fails} -body {
    set top [deck_root deck6 ".subckt ctia a b\n.ends\n"]
    file delete [file join $top build logic.vvp]
    compose $top
} -returnCodes error -match glob -result {*logic image*missing*}

test deck-7 {the analysis time is read, and its absence fails} -body {
    set child [bench]
    set seconds [$child eval {deck::analysis_seconds "x\nTotal analysis time (seconds) = 12.5\n"}]
    set code [catch {$child eval {deck::analysis_seconds "no time here"}} message]
    interp delete $child
    list $seconds $code [string match "*no analysis time*" $message]
} -result {12.5 1 1}

test deck-8 {a run that prints an ngspice error fails} -body {
    set child [bench]
    set top [folder deck8 {}]
    set deck [file join $top broken.sp]
    set channel [open $deck w]
    puts $channel "broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\nrusage time\n.endc\n.end"
    close $channel
    set code [catch {$child eval [list deck::simulate $deck $top]} message]
    interp delete $child
    list $code [string match "*deck: broken:*" $message]
} -result {1 1}

# Command line: without its settings the bench exits non-zero
test main-1 {the bench without SIGNOFF_HEADER exits non-zero and says so} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set ::env(SIGNOFF_DIR) [folder main1 {}]
    set code [catch {exec tclsh [file join $::root scripts darkres.tcl] 2>@1} message]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $code [string match "*SIGNOFF_HEADER is not set*" $message]
} -result {1 1}

# remove the scratch folders
foreach name [glob -nocomplain -directory [temporaryDirectory] darkres* deck* main1] {
    file delete -force $name
}

cleanupTests
