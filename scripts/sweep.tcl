# Corner and mismatch sweeps

package require Tcl 8.6
package require csv

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # shortest bench of each block, over the crossings of the ranges
    variable corner_runs {
        {sweeps/crossings.toml ctia_loop}
        {sweeps/crossings.toml write_loop}
        {sweeps/crossings.toml event_path}
        {sweeps/core_crossings.toml core_write}
    }

    # mismatch samples beyond the configurations' own rows, with the figures
    # of each sample that the record lists, whether or not every sample ran
    variable mismatch_runs {
        {signoff/chargecount.toml event_path {nonoverlap_ns slope_error_pct pulse_ns pulse_max_ns event_ns recovery_ns comp_fall_ns recovery_margin_ns supply_charge_pc comp_excursion_mv}}
        {sweeps/core_mismatch.toml core_write {residual_pa}}
    }
    variable samples 20

    # timing whose spread over the samples is recorded, and the bounds at
    # 4.5 sigma: each row of doc/crossings.md, the figure whose spread
    # scales it, the side of the spread, and the limit it must meet
    variable timings {pulse_ns pulse_max_ns event_ns nonoverlap_ns recovery_ns comp_fall_ns recovery_margin_ns}
    variable bounds {
        {event_pulse pulse_ns low 250}
        {event_width event_ns low 250}
        {event_pulse_max pulse_max_ns high 800}
    }
    variable spread 4.5
    variable cores {}
}

# Read the per-point values that signoff sim leaves (spec/values.csv):
# a list of dicts with the keys row, where, value, unit and netlist.
proc sweep::read_values {path} {
    if {![file readable $path]} {
        error "sweep: no values $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "sweep: $path has no values header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "sweep: $path: '$line' is no value line"
        }
        lappend values [dict create {*}[concat {*}[lmap key {row where value unit netlist} field $fields {list $key $field}]]]
    }
    return $values
}

# Run one bench with signoff sim and return a dict of its output lines:
# verdicts (signoff's own 'row' lines), failures (runs that gave no
# figure), values, and folder (the bench's run folders). A run that fails
# keeps its output.
proc sweep::run {config bench arguments} {
    variable root
    set name [file rootname [file tail $config]]
    puts "sweep: $config $bench $arguments"
    variable cores
    set jobs [expr {$cores eq "" ? {} : [list -j $cores]}]
    set code [catch {exec signoff sim $config $bench {*}$jobs {*}$arguments 2>@1} output]
    set lines [split $output "\n"]
    set verdicts [lsearch -all -inline -regexp $lines {^row }]
    set failures [lsearch -all -inline -regexp $lines {^\S+ [^:]*: (ngspice|the (post|command) of bench)}]
    set spec [file join $root build signoff $name.sim.$bench spec]
    if {[catch {read_values [file join $spec values.csv]} values]} {
        lappend failures $values
        set values {}
    }
    if {$code && [llength $failures] == 0} {
        lappend failures "signoff sim exited with $code: [lindex $lines end]"
    }
    return [dict create bench $bench config $config verdicts $verdicts failures $failures values $values \
        folder [file join $spec $bench]]
}

# Figures of each sample in a bench's run folder (spec/BENCH/*_sample_N),
# read from its post.log lines 'name = value': a list of {sample values},
# sorted by sample, where values holds one entry per name in NAMES, '-' for a
# sample that printed none (a run that stopped).
proc sweep::sample_figures {folder names} {
    set found {}
    foreach path [glob -nocomplain -types d -directory $folder *_sample_*] {
        if {![regexp {_sample_(\d+)$} $path -> sample]} {
            continue
        }
        set figures [dict create]
        set log [file join $path post.log]
        if {[file readable $log]} {
            set channel [open $log r]
            foreach line [split [read $channel] "\n"] {
                if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
                    dict set figures $name $value
                }
            }
            close $channel
        }
        set values [lmap name $names {expr {[dict exists $figures $name] ? [dict get $figures $name] : "-"}}]
        lappend found [list $sample $values]
    }
    if {[llength $found] == 0} {
        error "sweep: no sample folders in $folder"
    }
    return [lsort -integer -index 0 $found]
}

# Mean, sigma (n - 1) and count of each figure in NAMES over the samples
# of sample_figures, leaving out the samples that printed none. A value
# that is neither a number nor '-' fails, as does a figure with fewer than
# two values.
proc sweep::statistics {samples names wanted} {
    set result [dict create]
    foreach name $wanted {
        set index [lsearch -exact $names $name]
        if {$index < 0} {
            error "sweep: no figure $name among the samples"
        }
        set values {}
        foreach pair $samples {
            set value [lindex $pair 1 $index]
            if {$value eq "-"} {
                continue
            }
            if {![string is double -strict $value]} {
                error "sweep: sample [lindex $pair 0] has '$value' for $name"
            }
            lappend values $value
        }
        set count [llength $values]
        if {$count < 2} {
            error "sweep: $name has $count values, too few for a sigma"
        }
        set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + ($value - $mean) ** 2}]
        }
        dict set result $name [dict create mean $mean sigma [expr {sqrt($sum / ($count - 1))}] count $count]
    }
    return $result
}

# Lowest and highest nominal value of each event_path row in a crossings
# record (doc/crossings.md), over its points without a sample: a dict of
# row to {low high count}
proc sweep::crossing_range {path} {
    if {![file readable $path]} {
        error "sweep: no crossings record $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set inside 0
    set found [dict create]
    foreach line $lines {
        if {[string match "## *" $line]} {
            set inside [string match "## event_path *" $line]
            continue
        }
        if {!$inside || ![string match "| event_*" $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        lassign $cells row point value
        if {[string match "*sample*" $point]} {
            continue
        }
        set number [lindex $value 0]
        if {![string is double -strict $number]} {
            error "sweep: $path: '$line' has no value"
        }
        if {[dict exists $found $row]} {
            lassign [dict get $found $row] low high count
            dict set found $row [list [expr {min($low, $number)}] [expr {max($high, $number)}] [incr count]]
        } else {
            dict set found $row [list $number $number 1]
        }
    }
    if {[dict size $found] == 0} {
        error "sweep: $path has no event_path values"
    }
    return $found
}

# Bound of each timing at SPREAD sigma: the lowest nominal over the
# crossings times (1 - SPREAD sigma/mean) for a low bound, the highest
# times (1 + SPREAD sigma/mean) for a high one. A list of dicts with row,
# figure, side, nominal, relative, bound, limit and met.
proc sweep::spread_bounds {statistics range bounds spread} {
    set result {}
    foreach entry $bounds {
        lassign $entry row figure side limit
        if {![dict exists $range $row]} {
            error "sweep: the crossings record has no $row"
        }
        if {![dict exists $statistics $figure]} {
            error "sweep: no statistics of $figure"
        }
        lassign [dict get $range $row] low high
        set relative [expr {[dict get $statistics $figure sigma] / [dict get $statistics $figure mean]}]
        if {$side eq "low"} {
            set nominal $low
            set bound [expr {$low * (1.0 - $spread * $relative)}]
            set met [expr {$bound >= $limit}]
        } elseif {$side eq "high"} {
            set nominal $high
            set bound [expr {$high * (1.0 + $spread * $relative)}]
            set met [expr {$bound <= $limit}]
        } else {
            error "sweep: side must be low or high, not '$side'"
        }
        lappend result [dict create row $row figure $figure side $side nominal $nominal relative $relative \
            bound $bound limit $limit met $met]
    }
    return $result
}

# Lines of a markdown record: each run's values by row and point, then
# signoff's verdict on each row, then the runs that gave no figure
proc sweep::record {title generator runs} {
    set lines [list "# $title" "" "Generated by $generator; do not edit." ""]
    foreach run $runs {
        lappend lines "## [dict get $run bench] ([dict get $run config])" ""
        if {[llength [dict get $run values]]} {
            lappend lines "| Row | Point | Value | Netlist |" "|---|---|---|---|"
            foreach value [dict get $run values] {
                lappend lines "| [dict get $value row] | [dict get $value where] | [dict get $value value] [dict get $value unit] | [dict get $value netlist] |"
            }
            lappend lines ""
        }
        foreach verdict [dict get $run verdicts] {
            lappend lines "- $verdict"
        }
        foreach failure [dict get $run failures] {
            lappend lines "- failed: $failure"
        }
        if {[dict exists $run samples]} {
            set names [dict get $run names]
            lappend lines "" "Figures of each sample, from its post.log (- where the sample printed none):" "" \
                "| Sample | [join $names { | }] |" "|---|[string repeat ---| [llength $names]]"
            foreach pair [dict get $run samples] {
                lappend lines "| [lindex $pair 0] | [join [lindex $pair 1] { | }] |"
            }
        }
        if {[dict exists $run statistics]} {
            lappend lines "" "Spread of the timing over the samples that ran:" "" \
                "| Figure | Mean | Sigma | Sigma/mean | Samples |" "|---|---|---|---|---|"
            dict for {name figures} [dict get $run statistics] {
                dict with figures {
                    lappend lines [format "| %s | %.2f | %.2f | %.2f%% | %d |" $name $mean $sigma \
                        [expr {100.0 * $sigma / $mean}] $count]
                }
            }
        }
        if {[dict exists $run bounds]} {
            lappend lines "" "Bounds at [dict get $run spread] sigma, from the extreme nominal over the crossings (doc/crossings.md):" "" \
                "| Row | Nominal | Sigma/mean of | Bound | Limit | Met |" "|---|---|---|---|---|---|"
            foreach entry [dict get $run bounds] {
                dict with entry {
                    lappend lines [format "| %s | %.2f ns (%s) | %s, %.2f%% | %.2f ns | %s %s ns | %s |" $row $nominal \
                        [expr {$side eq "low" ? "lowest" : "highest"}] $figure [expr {100.0 * $relative}] $bound \
                        [expr {$side eq "low" ? "at least" : "at most"}] $limit [expr {$met ? "yes" : "no"}]]
                }
            }
        }
        if {[dict exists $run carried]} {
            lappend lines "Carried over from the previous record; this sweep ran other benches only." "" \
                {*}[dict get $run carried]
        }
        lappend lines ""
    }
    return $lines
}

# Number of runs that gave no figure or that signoff found short of a row:
# the sweep writes them into its record and then fails
proc sweep::misses {runs} {
    set count 0
    foreach run $runs {
        set short [lsearch -all -inline -regexp [dict get $run verdicts] {^row [^,]+, (missed|not measured)}]
        set unmet 0
        if {[dict exists $run bounds]} {
            foreach bound [dict get $run bounds] {
                if {![dict get $bound met]} {
                    set unmet 1
                }
            }
        }
        if {[llength [dict get $run failures]] || [llength $short] || $unmet} {
            incr count
        }
    }
    return $count
}

# Write LINES to PATH under the project
proc sweep::write {path lines} {
    variable root
    set channel [open [file join $root $path] w]
    puts $channel [join $lines "\n"]
    close $channel
    puts "sweep: wrote $path"
}

# Sections of an earlier record by bench: a dict of bench to its config
# and the lines below its heading
proc sweep::sections {path} {
    set found [dict create]
    if {![file readable $path]} {
        return $found
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] "\n"]
    close $channel
    set bench {}
    foreach line $lines {
        if {[regexp {^## (\S+) \((.+)\)$} $line -> bench config]} {
            dict set found $bench [dict create config $config lines {}]
            continue
        }
        if {$bench ne "" && ![string match "Carried over from the previous record*" $line]} {
            dict set found $bench lines [concat [dict get $found $bench lines] [list $line]]
        }
    }
    dict for {bench section} $found {
        set kept [dict get $section lines]
        while {[llength $kept] && [string trim [lindex $kept 0]] eq ""} {
            set kept [lrange $kept 1 end]
        }
        while {[llength $kept] && [string trim [lindex $kept end]] eq ""} {
            set kept [lrange $kept 0 end-1]
        }
        dict set found $bench lines $kept
    }
    return $found
}

# Runs of ENTRIES (lists whose second word is the bench) that BENCHES
# selects, all of them when it is empty; a named bench that no entry has
# fails
proc sweep::select {entries benches} {
    foreach bench $benches {
        if {[lsearch -exact -index 1 $entries $bench] < 0} {
            error "sweep: no bench $bench in this sweep"
        }
    }
    if {[llength $benches] == 0} {
        return $entries
    }
    return [lmap entry $entries {expr {[lindex $entry 1] in $benches ? $entry : [continue]}}]
}

# Place a run for each bench of the earlier record that this sweep left out
proc sweep::carry {path entries selected runs} {
    set earlier [sections $path]
    set result {}
    foreach entry $entries {
        set bench [lindex $entry 1]
        set index [lsearch -exact -index 1 $selected $bench]
        if {$index >= 0} {
            lappend result [lindex $runs $index]
        } elseif {[dict exists $earlier $bench]} {
            lappend result [dict create bench $bench config [dict get $earlier $bench config] verdicts {} failures {} \
                values {} carried [dict get $earlier $bench lines]]
        }
    }
    return $result
}

# Run the crossings or the mismatch samples and write their record.
# ARGUMENTS: ?-j CORES? ?BENCH ...?, to run some benches only
proc sweep::main {what arguments} {
    variable root
    variable corner_runs
    variable mismatch_runs
    variable samples
    variable timings
    variable bounds
    variable spread
    variable cores
    cd $root
    if {[lindex $arguments 0] eq "-j"} {
        set cores [lindex $arguments 1]
        if {![string is integer -strict $cores] || $cores < 1} {
            error "sweep: -j takes a number of cores, not '$cores'"
        }
        set arguments [lrange $arguments 2 end]
    }
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne "" ? " with uncommitted changes" : ""}]
    set stamp "[clock format [clock seconds] -format %Y-%m-%d -gmt 1], on commit $commit$dirty"
    set runs {}
    switch -- $what {
        corners {
            set selected [select $corner_runs $arguments]
            foreach pair $selected {
                puts "sweep: crossings of [lindex $pair 1]"
                lappend runs [run {*}$pair {}]
            }
            write doc/crossings.md [record "Crossings of the ranges" \
                "scripts/sweep.tcl corners (make corners), $stamp" \
                [carry [file join $root doc crossings.md] $corner_runs $selected $runs]]
        }
        mismatch {
            set selected [select $mismatch_runs $arguments]
            foreach entry $selected {
                lassign $entry config bench names
                puts "sweep: $samples mismatch samples of $bench"
                set result [run $config $bench [list --corner tt --samples $samples]]
                if {[catch {sample_figures [dict get $result folder] $names} figures]} {
                    dict lappend result failures $figures
                } else {
                    dict set result samples $figures
                    dict set result names $names
                    if {$bench eq "event_path"} {
                        set wanted [lmap name $timings {expr {$name in $names ? $name : [continue]}}]
                        if {[catch {
                            set statistics [statistics $figures $names $wanted]
                            dict set result statistics $statistics
                            set range [crossing_range [file join $root doc crossings.md]]
                            dict set result bounds [spread_bounds $statistics $range $bounds $spread]
                            dict set result spread $spread
                        } message]} {
                            dict lappend result failures $message
                        }
                    }
                }
                lappend runs $result
            }
            write doc/mismatch.md [record "Mismatch at tt, $samples samples" \
                "scripts/sweep.tcl mismatch (make mismatch), $stamp" \
                [carry [file join $root doc mismatch.md] $mismatch_runs $selected $runs]]
        }
        default {
            error "sweep: say corners or mismatch, not '$what'"
        }
    }
    set count [misses $runs]
    if {$count} {
        error "sweep: $count of [llength $runs] runs missed a row or a bound, or gave no figure; see the record"
    }
    puts "sweep: [llength $runs] runs met their rows"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr $message
        exit 1
    }
}
