# Datasheet figures and plots

package require Tcl 8.6

namespace eval datasheet {
    variable here [file dirname [file normalize [info script]]]
    variable corners {tt ss_cold ff_hot}
}

# Read a whole file, failing when it is missing
proc datasheet::read_file {path} {
    if {![file readable $path]} {
        error "datasheet: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Figures printed as "name = number" in a bench's log
proc datasheet::figures_of {path} {
    set figures [dict create]
    foreach line [split [read_file $path] "\n"] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} {
        error "datasheet: $path prints no figures"
    }
    return $figures
}

# Rows {bench where name value} of every run folder of a signoff run. A
# deck's figures are in post.log, a command bench's in command.log.
proc datasheet::collect {run} {
    set rows {}
    set folders [lsort [glob -nocomplain -type d [file join $run spec * *]]]
    if {[llength $folders] == 0} {
        error "datasheet: no bench runs under $run"
    }
    foreach folder $folders {
        set bench [file tail [file dirname $folder]]
        set where [file tail $folder]
        set log {}
        foreach name {post.log command.log} {
            if {[file readable [file join $folder $name]]} {
                set log [file join $folder $name]
            }
        }
        if {$log eq ""} continue
        dict for {name value} [figures_of $log] {
            lappend rows [list $bench $where $name $value]
        }
    }
    return $rows
}

# Write rows as CSV under a heading comment
proc datasheet::write_figures {path rows heading} {
    set channel [open $path w]
    puts $channel "# $heading"
    puts $channel "bench,where,name,value"
    foreach row $rows {
        puts $channel [join $row ","]
    }
    close $channel
}

# Read rows back, failing on a garbled line
proc datasheet::read_figures {path} {
    set rows {}
    set header 0
    foreach line [split [string trim [read_file $path]] "\n"] {
        if {[string match "#*" $line]} continue
        if {!$header} {
            if {$line ne "bench,where,name,value"} {
                error "datasheet: $path has no figures header"
            }
            set header 1
            continue
        }
        set row [split $line ","]
        if {[llength $row] != 4 || ![string is double -strict [lindex $row 3]]} {
            error "datasheet: $path: garbled line '$line'"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "datasheet: $path holds no figures"
    }
    return $rows
}

# One figure of a bench run
proc datasheet::lookup {rows bench where name} {
    foreach row $rows {
        if {[lrange $row 0 2] eq [list $bench $where $name]} {
            return [lindex $row 3]
        }
    }
    error "datasheet: no figure $bench $where $name"
}

# Points {current counts} of the model's curve file
proc datasheet::read_curve {path} {
    set points {}
    set columns {}
    foreach line [split [string trim [read_file $path]] "\n"] {
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        set fields [split $line ","]
        if {$columns eq ""} {
            set columns $fields
            set current [lsearch -exact $columns current_a]
            set counts [lsearch -exact $columns counts]
            if {$current < 0 || $counts < 0} {
                error "datasheet: $path has no current_a and counts columns"
            }
            continue
        }
        set x [lindex $fields $current]
        set y [lindex $fields $counts]
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "datasheet: $path: garbled line '$line'"
        }
        lappend points [list $x $y]
    }
    if {[llength $points] < 2} {
        error "datasheet: $path holds no curve"
    }
    return $points
}

# Counts of a frame at CURRENT from a charge per event
proc datasheet::frame_counts {current charge frame} {
    if {$charge <= 0} {
        error "datasheet: charge per event $charge is not positive"
    }
    return [expr {$current * $frame / $charge}]
}

# Write a data file of space-separated rows
proc datasheet::write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Draw the three plots of the datasheet with gnuplot
proc datasheet::plot {figures curve folder output} {
    variable corners
    file mkdir $folder $output
    set rows [read_figures $figures]
    set points [read_curve $curve]

    # counts per 3 ms frame: model curve and the transistors' event rates
    set frame 3e-3
    write_data [file join $folder curve.dat] $points
    set measured {}
    foreach corner $corners {
        foreach {label current} {0p5 0.5e-9 2 2e-9 5 5e-9} {
            set charge [expr {[lookup $rows lossless $corner charge_fc_${label}na] * 1e-15}]
            lappend measured [list $current [frame_counts $current $charge $frame] $corner]
        }
    }
    write_data [file join $folder counts.dat] $measured

    # charge per event: transistors at each corner, model line at each corner
    set charges {}
    set lines {}
    foreach corner $corners {
        foreach {label current} {0p5 0.5 2 2.0 5 5.0} {
            lappend charges [list $current [lookup $rows lossless $corner charge_fc_${label}na] $corner]
        }
        set packet [lookup $rows model $corner q_packet_fc]
        set slope [lookup $rows model $corner q_per_signal_fc_per_na]
        foreach current {0.0 5.5} {
            lappend lines [list $current [expr {$packet + $slope * $current}] $corner]
        }
        lappend lines {}
    }
    write_data [file join $folder charge.dat] $charges
    write_data [file join $folder charge_model.dat] $lines

    # dark residual and what a calibration leaves, at both dark currents
    set residuals {}
    set index 0
    foreach corner $corners {
        foreach dark {0.5n 4n} {
            incr index
            lappend residuals [list $index "$corner/$dark" \
                [lookup $rows darkres ${corner}_idark_$dark residual_pa] \
                [lookup $rows darkres ${corner}_idark_$dark calibration_pa]]
        }
    }
    write_data [file join $folder residual.dat] $residuals

    set script [file join $folder plots.gp]
    set channel [open $script w]
    puts $channel [string map [list @folder@ $folder @output@ $output] {
set terminal pngcairo size 640,420 font "DejaVu Sans,10"
set datafile separator " "
set grid

set output "@output@/counts.png"
set logscale xy
set format x "10^{%L}"
set format y "10^{%L}"
set xlabel "Input current (A)"
set ylabel "Counts per 3 ms frame"
set key top left
plot "@folder@/curve.dat" using 1:2 with linespoints pointtype 7 pointsize 0.5 title "model, Poisson packets", \
     "@folder@/counts.dat" using 1:2 with points pointtype 6 pointsize 1.5 title "transistors at tt, ss\\_cold, ff\\_hot, DC (lossless bench)"

set output "@output@/charge.png"
unset logscale
set format x "%g"
set format y "%g"
set xlabel "Input current (nA)"
set ylabel "Charge per event (fC)"
set key bottom right
plot "@folder@/charge.dat" using 1:2 with points pointtype 7 title "transistors (lossless bench)", \
     "@folder@/charge_model.dat" using 1:2 with lines title "model parameters (block benches)"

set output "@output@/residual.png"
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.6 border -1
set xlabel "Corner and dark current"
set ylabel "Net current after calibration (pA)"
set yrange [0:150]
set xtics rotate by -30 noenhanced
set key top left
plot "@folder@/residual.dat" using 3:xtic(2) title "dark residual", \
     "" using 4 title "residual + 3 sigma frozen noise", \
     120 with lines linetype 0 linewidth 2 title "limit 120 pA"
}]
    close $channel
    exec gnuplot $script 2>@1
    foreach name {counts charge residual} {
        if {![file exists [file join $output $name.png]]} {
            error "datasheet: gnuplot wrote no $name.png"
        }
    }
}

# Refresh the figures from a signoff run when there is one, then draw.
# With a folder as its argument, the figures and plots go there and the
# committed ones in doc/datasheet stay as they are.
proc datasheet::main {arguments} {
    variable here
    set root [file dirname $here]
    if {[llength $arguments] > 1} {
        error "usage: tclsh scripts/datasheet.tcl ?FOLDER?"
    }
    set committed [file join $root doc datasheet figures.csv]
    if {[llength $arguments] == 1} {
        set output [file normalize [lindex $arguments 0]]
        set figures [file join $output figures.csv]
        set data [file join $output data]
    } else {
        set output [file join $root doc datasheet]
        set figures $committed
        set data [file join $root build datasheet]
    }
    file mkdir $output

    # take the figures from the last run, or else the committed ones
    set run [file join $root build signoff chargecount]
    if {[file exists [file join $run report.json]]} {
        set stamp [clock format [file mtime [file join $run report.json]] \
                       -format "%Y-%m-%d %H:%M UTC" -gmt 1]
        puts "datasheet: figures from the signoff run of $stamp"
        write_figures $figures [collect $run] \
            "Generated by scripts/datasheet.tcl from the signoff run of chargecount that ended $stamp"
    } elseif {$figures ne $committed} {
        puts "datasheet: no signoff run in build/, drawing from doc/datasheet/figures.csv"
        file copy -force $committed $figures
    } else {
        puts "datasheet: no signoff run in build/, drawing from [file tail $figures]"
    }

    plot $figures [file join $root doc curve.csv] $data $output
    puts "datasheet: plots in $output"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
