# Tests of the datasheet's figures

package require tcltest 2.5
namespace import tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

set argv0 none
source [file join $root scripts datasheet.tcl]

# Make a file under the scratch folder and return its path
proc scratch_file {name text} {
    set path [file join [temporaryDirectory] datasheet $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test datasheet-1 {2 nA over a 3 ms frame at 15 fC an event is 400 counts} -body {
    expr {abs([datasheet::frame_counts 2e-9 15e-15 3e-3] - 400.0) < 1e-9}
} -result 1

test datasheet-2 {a charge per event of zero fails} -body {
    datasheet::frame_counts 2e-9 0 3e-3
} -returnCodes error -match glob -result {*not positive*}

test datasheet-3 {a log's figures are read and other lines left alone} -body {
    set path [scratch_file post.log "post_event: 100 samples\ncharge_fc_2na = 15.2488\npulse_ns = 374.86\nnote = text\n"]
    datasheet::figures_of $path
} -result {charge_fc_2na 15.2488 pulse_ns 374.86}

test datasheet-4 {a log without figures fails} -body {
    datasheet::figures_of [scratch_file empty.log "nothing here\n"]
} -returnCodes error -match glob -result {*no figures*}

test datasheet-5 {a run's figures are collected from post and command logs} -body {
    set run [file join [temporaryDirectory] datasheet run]
    file delete -force $run
    scratch_file run/spec/lossless/tt/post.log "charge_fc_2na = 15.25\n"
    scratch_file run/spec/darkres/tt_idark_4n/command.log "residual_pa = 20.97\n"
    set rows [datasheet::collect $run]
    list [datasheet::lookup $rows lossless tt charge_fc_2na] \
        [datasheet::lookup $rows darkres tt_idark_4n residual_pa]
} -result {15.25 20.97}

test datasheet-6 {a figure that is missing fails} -body {
    datasheet::lookup {{lossless tt charge_fc_2na 15.25}} lossless ss_cold charge_fc_2na
} -returnCodes error -match glob -result {*no figure*}

test datasheet-7 {figures written and read back are the same} -body {
    set path [file join [temporaryDirectory] datasheet figures.csv]
    datasheet::write_figures $path {{lossless tt charge_fc_2na 15.25} {model tt q_packet_fc 15.2}} "test"
    datasheet::read_figures $path
} -result {{lossless tt charge_fc_2na 15.25} {model tt q_packet_fc 15.2}}

test datasheet-8 {a garbled figures line fails} -body {
    datasheet::read_figures [scratch_file garbled.csv "bench,where,name,value\nlossless,tt,charge\n"]
} -returnCodes error -match glob -result {*garbled*}

test datasheet-9 {a curve's current and counts columns are read by name} -body {
    datasheet::read_curve [scratch_file curve.csv "# generated\nframe_s,current_a,counts\n3e-3,1e-9,200\n3e-3,2e-9,400\n"]
} -result {{1e-9 200} {2e-9 400}}

test datasheet-10 {a curve without a counts column fails} -body {
    datasheet::read_curve [scratch_file nocounts.csv "current_a,expected\n1e-9,200\n2e-9,400\n"]
} -returnCodes error -match glob -result {*no current_a and counts*}

# Read a file's bytes
proc contents {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

test datasheet-11 {plots drawn into a folder leave the committed ones alone} -body {
    set output [file join [temporaryDirectory] datasheet plots]
    set committed {}
    foreach name {figures.csv counts.png charge.png residual.png} {
        lappend committed [contents [file join $root doc datasheet $name]]
    }
    datasheet::main [list $output]
    set same {}
    foreach name {figures.csv counts.png charge.png residual.png} data $committed {
        lappend same [expr {[contents [file join $root doc datasheet $name]] eq $data}]
    }
    set drawn {}
    foreach name {counts charge residual} {
        lappend drawn [expr {[file size [file join $output $name.png]] > 0}]
    }
    list $same $drawn
} -result {{1 1 1 1} {1 1 1}}

test datasheet-12 {more than one folder fails} -body {
    datasheet::main {a b}
} -returnCodes error -match glob -result {usage:*}

file delete -force [file join [temporaryDirectory] datasheet]
cleanupTests
