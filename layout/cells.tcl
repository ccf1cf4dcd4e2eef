# Drawing helpers for the channel's small cells

namespace eval cells {}

# Wire a stack of series fingers by its ends only
# The generator leaves every finger's contacts apart, so E becomes the first
# contact and O the last, and the inner contacts stay on the stack's own
# inner nodes.
proc cells::stack {name} {
    set info $::draw::device($name)
    set contacts [lsort -real [concat [dict get $info E] [dict get $info O]]]
    dict set ::draw::device($name) E [list [lindex $contacts 0]]
    dict set ::draw::device($name) O [list [lindex $contacts end]]
}

# Place a row of devices left to right, flipped or upright
proc cells::place {rownumber yc x gap names {flip 0}} {
    foreach name $names {
        draw::mos $name $rownumber $x $yc $flip
        set x [expr {[lindex [dict get $::draw::device($name) box] 2] + $gap}]
    }
}

# Metal1 straps from a device's contacts straight to a rail at height y
proc cells::drop {name kind y} {
    set info $::draw::device($name)
    set yc [dict get $info yc]
    foreach x [dict get $info $kind] {
        draw::rect m1 [expr {$x - 0.11}] [expr {min($y, $yc)}] [expr {$x + 0.11}] [expr {max($y, $yc)}]
    }
}

# Supply rail: a tap strip with Metal1 and Metal3 over it, joined by
# stacked vias at about the given pitch
# The strip stops a well margin short of the ends, so that an n-well drawn
# around it ends with the metal. Each via's centre is snapped first: a centre
# half a grid step off rounds its two edges apart, and Magic writes no cut
# into a via 5 nm too narrow.
proc cells::rail {name rownumber kind x1 x2 y pitch} {
    draw::tap $name $rownumber $kind [expr {$x1 + 0.31}] [expr {$x2 - 0.31}] $y {}
    set yc [expr {$y + 0.15}]
    draw::rect m1 $x1 $y $x2 [expr {$y + 0.3}]
    draw::rect m3 $x1 $y $x2 [expr {$y + 0.3}]
    set count [expr {max(1, int(($x2 - $x1 - 0.6) / $pitch))}]
    set step [expr {($x2 - $x1 - 0.6) / $count}]
    for {set i 0} {$i <= $count} {incr i} {
        set x [draw::snap [expr {$x1 + 0.3 + $i * $step}]]
        draw::via1h $x $yc
        draw::via2 $x $yc
        draw::rect m2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# Height of a net's trunk in a channel
proc cells::trunky {trunks number} {
    foreach {channelnumber yt left right} $trunks {
        if {$channelnumber == $number} {return $yt}
    }
    error "no trunk in channel $number"
}

# Lead a net on Metal4 from height y to a cell edge, where it is labelled;
# returns the pin
proc cells::lead {name x y yedge} {
    set inner [expr {$yedge > $y ? $yedge - 0.15 : $yedge + 0.15}]
    draw::vertical $x $y $inner
    pin $name m4 $x $inner
    list $name m4 [draw::snap $x] [draw::snap $inner]
}

# Port label on a layer at a point
proc cells::pin {name layer x y} {
    set x [draw::snap $x]
    set y [draw::snap $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Top plate of a MIM capacitor led east to a TopVia1 on its own Metal5
# island; returns the via's centre
proc cells::tab {x y size} {
    set plate [expr {$size + 1.2}]
    set yt [expr {$y + $plate / 2.0}]
    set xt [expr {$x + $plate + 1.6}]
    draw::rect m6 [expr {$x + $plate - 0.9}] [expr {$yt - 0.82}] [expr {$xt + 0.82}] [expr {$yt + 0.82}]
    draw::topvia $xt $yt
    list $xt $yt
}

# MIM capacitor on its own bottom plate, by the plate's lower left corner
# The contact region keeps the 1.14 um that one TopVia1 cut needs, and the
# top plate's TopMetal1 is at least 1.64 um wide, so a MIM as small as
# 1.2 um gets both.
proc cells::mim {x y size} {
    set plate [expr {$size + 1.2}]
    set inset [expr {min(0.2, ($size - 1.14) / 2.0)}]
    set centre [expr {$plate / 2.0}]
    set half [expr {max(0.82, $size / 2.0 - $inset)}]
    draw::rect mimcap [expr {$x + 0.6}] [expr {$y + 0.6}] [expr {$x + 0.6 + $size}] [expr {$y + 0.6 + $size}]
    draw::rect mimcc [expr {$x + 0.6 + $inset}] [expr {$y + 0.6 + $inset}] \
        [expr {$x + 0.6 + $size - $inset}] [expr {$y + 0.6 + $size - $inset}]
    draw::rect m6 [expr {$x + $centre - $half}] [expr {$y + $centre - $half}] \
        [expr {$x + $centre + $half}] [expr {$y + $centre + $half}]
    draw::rect m5 $x $y [expr {$x + $plate}] [expr {$y + $plate}]
}

# Size of the top cell, printed
proc cells::report {cell} {
    select top cell
    lassign [box values] left bottom right top
    puts [format "%s: cell is %.2f x %.2f um, from (%.2f, %.2f) to (%.2f, %.2f)" $cell \
        [expr {$right - $left}] [expr {$top - $bottom}] $left $bottom $right $top]
    list $left $bottom $right $top
}

# Rows routed from the schematic
# A cell is drawn as rows of devices with a routing channel below and above
# each row. Upright rows send their contacts down and their gates up,
# flipped rows the reverse, as in the core. Each terminal drops on Metal2 to
# a Metal3 trunk in its channel, trunks get their tracks by a left-edge
# fill, and Metal4 columns join a net's trunks, pins and capacitor plates.
namespace eval cells {
    variable part
    variable unit
    variable rowlist {}
    variable stacked {}
    variable taps {}
    variable bulks {}
    variable rails {}
    variable pins {}
    variable anchors {}
    variable strips {}
    variable columns {}
    variable trunk
    variable track
    variable yrow
    variable width 0
    variable top 0
    variable pitch 0.52
    variable spans
    variable quiet {}
}

# Read a subcircuit from a SPICE file, flattened into its devices
# Devices and inner nets take their instance path without the leading X,
# joined by underscores (XPULSE/XMUA1 becomes PULSE_MUA1). Returns the
# ports and fills cells::part with each device's model and nets.
proc cells::netlist {path top} {
    variable part
    array unset part
    set file [open $path]
    set lines {}
    foreach line [split [read $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $file

    # Collect the subcircuits
    set subckts {}
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {lappend ports $word}
                }
                dict set subckts $current [dict create ports $ports body {}]
            }
            .ends {set current ""}
            default {
                if {$current ne ""} {
                    set body [dict get $subckts $current body]
                    dict set subckts $current body [lappend body $words]
                }
            }
        }
    }
    if {![dict exists $subckts $top]} {error "netlist: no subcircuit $top in $path"}
    set ports [dict get $subckts $top ports]
    set map {}
    foreach port $ports {dict set map $port $port}
    foreach device [Expand $subckts $top "" $map] {
        lassign $device name model nets
        set part($name) [list $model $nets]
    }
    return $ports
}

proc cells::Expand {subckts name prefix map} {
    set devices {}
    foreach words [dict get $subckts $name body] {
        set instance [lindex $words 0]
        if {[string toupper [string index $instance 0]] ne "X"} {
            error "netlist: $instance in $name is not a subcircuit instance"
        }
        set plain {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend plain $word
        }
        set model [lindex $plain end]
        set nets {}
        foreach net [lrange $plain 0 end-1] {
            if {[dict exists $map $net]} {
                lappend nets [dict get $map $net]
            } else {
                lappend nets $prefix$net
            }
        }
        set short $prefix[string range $instance 1 end]
        if {[dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $nets]} {
                error "netlist: $instance has [llength $nets] nets for the [llength $ports] ports of $model"
            }
            set inner {}
            foreach port $ports net $nets {dict set inner $port $net}
            lappend devices {*}[Expand $subckts $model ${short}_ $inner]
        } else {
            lappend devices [list $short $model $nets]
        }
    }
    return $devices
}

# Tie each drawn device of the size table to the schematic
# A drawn device is one schematic MOSFET of the same name, or a series stack
# listed in stacks, drawn as one device of series fingers. Its even contacts
# (E) take the drain, or the stack's end in its first unit; swapped devices
# take the source there instead.
proc cells::bind {stacks swapped {wells {}}} {
    variable part
    variable unit
    variable stacked [dict keys $stacks]
    variable bulks {}
    dict for {net names} $wells {
        foreach name $names {dict set bulks $name $net}
    }
    array unset unit
    set used {}
    dict for {name size} $draw::sizes {
        lassign $size model w l nf
        if {[dict exists $stacks $name]} {
            set members [dict get $stacks $name]
            set ends {}
            set gates {}
            foreach member $members {
                lassign [Member $member $model] d g s
                lappend gates $g
                foreach net [list $d $s] {dict incr ends $net}
            }
            if {[llength [lsort -unique $gates]] != 1} {error "bind: stack $name has more than one gate net"}
            if {[llength $members] != $nf} {error "bind: stack $name draws $nf fingers for [llength $members] units"}
            set outer [dict keys [dict filter $ends value 1]]
            if {[llength $outer] != 2} {error "bind: stack $name is not a chain"}
            lassign [Member [lindex $members 0] $model] d g s
            set first [expr {$d in $outer ? $d : $s}]
            set last [lindex [lsearch -inline -all -not -exact $outer $first] 0]
            set unit($name) [dict create E $first O $last G [lindex $gates 0]]
            lappend used {*}$members
        } else {
            lassign [Member $name $model] d g s
            set unit($name) [dict create E $d O $s G $g]
            lappend used $name
        }
        if {$name in $swapped} {
            set drain [dict get $unit($name) E]
            dict set unit($name) E [dict get $unit($name) O]
            dict set unit($name) O $drain
        }
    }
    foreach name [array names part] {
        if {[lindex $part($name) 0] eq "cap_cmim"} continue
        if {$name ni $used} {error "bind: $name of the schematic is not in the size table"}
    }
}

# Drain, gate and source of a schematic MOSFET, with its bulk checked
proc cells::Member {name model} {
    variable part
    variable bulks
    if {![info exists part($name)]} {error "bind: no device $name in the schematic"}
    lassign $part($name) found nets
    if {$found ne $model} {error "bind: $name is $found in the schematic, $model in the size table"}
    lassign $nets d g s b
    set bulk [expr {[string match *nmos $model] ? "SUB" : "VDD"}]
    if {[dict exists $bulks $name]} {set bulk [dict get $bulks $name]}
    if {$b ne $bulk} {error "bind: bulk of $name is $b, not $bulk"}
    list $d $g $s
}

# Well or substrate tap placed in a row like a device, on a net
proc cells::tapcell {name kind net} {
    variable unit
    variable taps
    set unit($name) [dict create E $net]
    dict set taps $name $kind
}

# Place a row of devices at contact height 0, upright or flipped; a number
# among the names adds that much space, a name ending in ^ turns that device
# the other way, and NAME=OTHER moves NAME east until its gate lines up with
# that of OTHER in a row placed before
proc cells::row {number orient x gap items} {
    variable rowlist
    variable stacked
    variable taps
    set flip [expr {$orient eq "flipped"}]
    set names {}
    foreach item $items {
        if {[string is double -strict $item]} {
            set x [expr {$x + $item}]
            continue
        }
        set reference ""
        lassign [split $item =] item reference
        set turned [expr {[string index $item end] eq "^"}]
        set item [string trimright $item ^]
        if {[dict exists $taps $item]} {
            set draw::device($item) [dict create row $number E [list [expr {$x + 0.3}]] \
                yc 0.0 yg 0.0 up 0.0 flip $flip box [list $x -0.15 [expr {$x + 0.6}] 0.15]]
        } else {
            draw::mos $item $number $x 0 [expr {$flip != $turned}]
            if {$item in $stacked} {stack $item}
            if {$reference ne ""} {
                set dx [expr {[dict get $draw::device($reference) G] - [dict get $draw::device($item) G]}]
                if {$dx > 0} {Slide $item [draw::snap $dx]}
            }
        }
        lappend names $item
        set x [expr {[lindex [dict get $draw::device($item) box] 2] + $gap}]
    }
    lappend rowlist $number $orient $names
}

# Move a placed device sideways
proc cells::Slide {name dx} {
    select cell $name
    move ${dx}um 0um
    select clear
    set info $draw::device($name)
    foreach key {E O} {
        dict set info $key [lmap x [dict get $info $key] {expr {$x + $dx}}]
    }
    dict set info G [expr {[dict get $info G] + $dx}]
    lassign [dict get $info box] x1 y1 x2 y2
    dict set info box [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
    set draw::device($name) $info
}

# Devices of a row
proc cells::members {number} {
    variable rowlist
    foreach {row orient names} $rowlist {
        if {$row == $number} {return $names}
    }
    error "no row $number"
}

# Full-width trunk of a supply in a channel, at its bottom or top track
proc cells::railnet {net channel where} {
    variable rails
    lappend rails [list $net $channel $where]
}

# Port of a net: west or east on its trunk in a channel, north or south on
# a Metal4 lead from that trunk, at x or where the lead fits
proc cells::edge {net side channel {x ""}} {
    variable pins
    lappend pins [list $net $side $channel $x]
}

# Tap strip across the cell in a channel, below or above its tracks
proc cells::strip {net kind channel where} {
    variable strips
    lappend strips [list $net $kind $channel $where]
}

# Capacitor over a row: the plate's lower left corner at x and dy above the
# row's contact line; its top plate is led east to a TopVia1
proc cells::cap {name x rownumber dy size} {
    variable part
    variable anchors
    lassign $part($name) model nets
    lassign $nets plus minus
    set plate [expr {$size + 1.2}]
    lappend anchors [list $plus [expr {$x + $plate + 1.6}] $rownumber [expr {$dy + $plate / 2.0}] top $name $size $x $dy]
    lappend anchors [list $minus [expr {$x + $plate / 2.0}] $rownumber [expr {$dy + $plate / 2.0}] bottom $name $size $x $dy]
}

# Channel of a row's terminal and the side it enters from
proc cells::Channel {number orient kind} {
    set up [expr {($orient eq "upright") == ($kind eq "G")}]
    if {$up} {list $number below} else {list [expr {$number - 1}] above}
}

# Route every net and draw the wiring; returns the cell's pins
proc cells::route {cell} {
    variable unit
    variable rowlist
    variable rails
    variable pins
    variable anchors
    variable strips
    variable columns
    variable trunk
    variable track
    variable yrow
    variable width
    variable top
    variable taps
    variable pitch

    # Terminals: {channel side net x device kind}
    set stubs {}
    set right 0
    set rowcount 0
    foreach {number rowturn names} $rowlist {
        set rowcount [expr {max($rowcount, $number)}]
        foreach name $names {
            set info $draw::device($name)
            set orient [expr {[dict get $info flip] ? "flipped" : "upright"}]
            set right [expr {max($right, [lindex [dict get $info box] 2])}]
            foreach kind {E O G} {
                if {![dict exists $unit($name) $kind]} continue
                lassign [Channel $number $orient $kind] channel side
                set net [dict get $unit($name) $kind]
                set xs [expr {$kind eq "G" ? [list [dict get $info G]] : [dict get $info $kind]}]
                foreach x $xs {
                    lappend stubs [list $channel $side $net $x $name $kind]
                }
            }
        }
    }
    set width [draw::snap [expr {$right + 0.3}]]
    set levels [expr {2 * $rowcount + 1}]

    # Spans of each net in each channel
    array unset span
    foreach stub $stubs {
        lassign $stub channel side net x
        Widen span $channel,$net $x $x
    }
    foreach rail $rails {
        lassign $rail net channel where
        Widen span $channel,$net 0 $width
    }
    foreach pin $pins {
        lassign $pin net side channel x
        if {![info exists span($channel,$net)]} {error "route: $net has no trunk in channel $channel"}
        switch -- $side {
            west {Widen span $channel,$net 0 0}
            east {Widen span $channel,$net $width $width}
        }
    }

    # Metal4: fixed columns first (strip ties, capacitor plates), then the
    # links of nets with trunks in several channels, then the north and
    # south leads
    set columns {}
    set subs [lsearch -all -inline -index 1 $strips psd]
    if {[llength $subs] > 1} {
        set busy {}
        foreach strip $subs {
            foreach stub [lsearch -all -inline -index 0 $stubs [lindex $strip 2]] {
                lappend busy [lindex $stub 3]
            }
        }
        for {set x 0.6} {$x < $width - 0.6} {set x [expr {$x + 0.05}]} {
            set clear 1
            foreach other $busy {
                if {abs($other - $x) < 0.6} {set clear 0; break}
            }
            if {$clear} break
        }
        set x [draw::snap $x]
        lappend columns [list [lindex $subs 0 0] $x -1 $levels {} strip]
    }
    foreach anchor $anchors {
        lassign $anchor net x rownumber dy which
        set channel [Nearest span $net [expr {$rownumber - ($which eq "top" ? 0 : 1)}]]
        set level [expr {2 * $rownumber - 1}]
        set lo [expr {min($level, 2 * $channel)}]
        set hi [expr {max($level, 2 * $channel)}]
        Claim $x $lo $hi $net
        Widen span $channel,$net $x $x
        lappend columns [list $net $x $lo $hi [list $channel] anchor $anchor]
    }
    set nets {}
    foreach key [array names span] {
        lassign [split $key ,] channel net
        dict lappend nets $net $channel
    }
    foreach net [lsort [dict keys $nets]] {
        set channels [lsort -integer [dict get $nets $net]]
        if {[llength $channels] < 2} continue
        set lo [expr {2 * [lindex $channels 0]}]
        set hi [expr {2 * [lindex $channels end]}]
        set x [Place span $net $channels $lo $hi]
        foreach channel $channels {Widen span $channel,$net $x $x}
        lappend columns [list $net $x $lo $hi $channels link]
    }
    foreach pin $pins {
        lassign $pin net side channel x
        if {$side ni {north south}} continue
        set lo [expr {$side eq "north" ? 2 * $channel : -1}]
        set hi [expr {$side eq "north" ? $levels : 2 * $channel}]
        if {$x eq ""} {
            set x [Place span $net [list $channel] $lo $hi]
        } else {
            Claim $x $lo $hi $net
        }
        Widen span $channel,$net $x $x
        lappend columns [list $net $x $lo $hi [list $channel] $side]
    }

    # Tracks: a left-edge fill under the order that facing stubs impose
    array unset track
    for {set channel 0} {$channel <= $rowcount} {incr channel} {
        set before {}
        set below [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $stubs $channel] below]
        set above [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $stubs $channel] above]
        foreach low $below {
            foreach high $above {
                set a [lindex $low 2]
                set b [lindex $high 2]
                if {$a ne $b && abs([lindex $low 3] - [lindex $high 3]) < 0.5} {
                    dict lappend before $b $a
                }
            }
        }
        foreach side [list $below $above] {
            foreach one $side {
                foreach other $side {
                    if {[lindex $one 2] ne [lindex $other 2] && abs([lindex $one 3] - [lindex $other 3]) < 0.45} {
                        error "route: stubs of [lindex $one 2] and [lindex $other 2] in channel $channel at x = [lindex $one 3]"
                    }
                }
            }
        }
        set pending {}
        set first {}
        set last {}
        foreach key [array names span $channel,*] {
            set net [lindex [split $key ,] 1]
            set where ""
            foreach rail $rails {
                if {[lindex $rail 0] eq $net && [lindex $rail 1] == $channel} {set where [lindex $rail 2]}
            }
            switch -- $where {
                bottom {lappend first $net}
                top {lappend last $net}
                default {lappend pending $net}
            }
        }
        set index 0
        foreach net $first {
            set track($channel,$net) $index
            incr index
        }
        while {[llength $pending]} {
            set ready {}
            foreach net $pending {
                set free 1
                if {[dict exists $before $net]} {
                    foreach low [dict get $before $net] {
                        if {![info exists track($channel,$low)] || $track($channel,$low) >= $index} {set free 0}
                    }
                }
                if {$free} {lappend ready [list $net {*}$span($channel,$net)]}
            }
            if {![llength $ready]} {
                set edges {}
                foreach net $pending {
                    if {[dict exists $before $net]} {lappend edges "$net over [lsort -unique [dict get $before $net]]"}
                }
                error "route: cyclic stubs in channel $channel: [join $edges {; }]"
            }
            set edge -1e9
            set below {}
            foreach key [array names track $channel,*] {
                if {$track($key) == $index - 1} {lappend below [lindex [split $key ,] 1]}
            }
            foreach item [lsort -real -index 1 $ready] {
                lassign $item net left right
                if {[Crowded $net $left $right $below $channel span]} continue
                if {$left - 0.25 >= $edge + 0.25 + 0.25} {
                    set track($channel,$net) $index
                    set edge $right
                    set pending [lsearch -all -inline -not -exact $pending $net]
                }
            }
            incr index
        }
        foreach net $last {
            set track($channel,$net) $index
            incr index
        }
        set count($channel) $index
    }

    # Heights of rows and channels, bottom up
    set rowinfo {}
    foreach {number rowturn names} $rowlist {
        set bottom 1e9
        set boxtop -1e9
        foreach name $names {
            lassign [dict get $draw::device($name) box] x1 y1 x2 y2
            set bottom [expr {min($bottom, $y1)}]
            set boxtop [expr {max($boxtop, $y2)}]
        }
        set down [expr {$bottom - 0.25}]
        set up [expr {$boxtop + 0.25}]
        set lower $bottom
        set upper $boxtop
        foreach name $names {
            set info $draw::device($name)
            set yg [dict get $info yg]
            set tap [dict exists $taps $name]
            if {[dict get $info flip]} {
                set upper [expr {max($upper, $up + 0.15)}]
                if {!$tap} {set lower [expr {min($lower, $yg - 0.3)}]}
            } else {
                set lower [expr {min($lower, $down - 0.15)}]
                if {!$tap} {set upper [expr {max($upper, $yg + 0.6)}]}
            }
        }
        dict set rowinfo $number [list $lower $upper $down $up]
    }
    set y 0.0
    array unset yrow
    set stripy {}
    for {set channel 0} {$channel <= $rowcount} {incr channel} {
        set base $y
        foreach strip $strips {
            lassign $strip net kind number where
            if {$number == $channel && $where eq "bottom"} {
                set ys [expr {$channel == 0 ? $y : $y + 0.4}]
                dict set stripy $channel,bottom $ys
                set base [expr {$ys + 0.3}]
            }
        }
        set base [expr {$base + 0.45}]
        foreach key [array names track $channel,*] {
            set trunk($key) [draw::snap [expr {$base + $track($key) * $pitch}]]
        }
        set y [expr {$base + max(0, $count($channel) - 1) * $pitch + 0.15}]
        foreach strip $strips {
            lassign $strip net kind number where
            if {$number == $channel && $where eq "top"} {
                dict set stripy $channel,top [expr {$y + 0.4}]
                set y [expr {$y + 0.7}]
            }
        }
        if {$channel == $rowcount} break
        set number [expr {$channel + 1}]
        lassign [dict get $rowinfo $number] lower upper down up
        set yc [draw::snap [expr {$y + 0.4 - $lower}]]
        set yrow($number) [list $yc [expr {$yc + $down}] [expr {$yc + $up}]]
        set y [expr {$yc + $upper}]
    }
    set top [draw::snap $y]
    foreach {number rowturn names} $rowlist {
        lassign [draw::extent $names 0] left bottom right
        puts [format "%s: row %d from x = %.2f to %.2f" $cell $number $left $right]
    }
    foreach channel [lsort -integer [lmap key [array names count] {set key}]] {
        puts [format "%s: channel %d has %d tracks" $cell $channel $count($channel)]
    }

    # Lift each row to its height
    foreach {number rowturn names} $rowlist {
        set dy [lindex $yrow($number) 0]
        foreach name $names {
            if {[dict exists $taps $name]} {
                set info $draw::device($name)
                set x1 [lindex [dict get $info box] 0]
                draw::tap $name $number [dict get $taps $name] $x1 [expr {$x1 + 0.6}] [expr {$dy - 0.15}] {}
                dict set info yc $dy
                dict set info box [list $x1 [expr {$dy - 0.15}] [expr {$x1 + 0.6}] [expr {$dy + 0.15}]]
                set draw::device($name) $info
                continue
            }
            select cell $name
            move 0um ${dy}um
            select clear
            foreach key {yc yg up} {
                dict set draw::device($name) $key [expr {[dict get $draw::device($name) $key] + $dy}]
            }
            lassign [dict get $draw::device($name) box] x1 y1 x2 y2
            dict set draw::device($name) box [list $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
        }
    }

    variable spans
    array unset spans
    array set spans [array get span]

    # Stubs: Metal1 to a Via1 off the device, Metal2 to the trunk
    set vias {}
    foreach stub $stubs {
        lassign $stub channel side net x name kind
        set info $draw::device($name)
        set number [dict get $info row]
        set orient [expr {[dict get $info flip] ? "flipped" : "upright"}]
        set yt $trunk($channel,$net)
        set yc [dict get $info yc]
        set yg [dict get $info yg]
        if {$kind eq "G" && $orient eq "upright"} {
            set ya [expr {$yg + 0.45}]
            draw::rect m1 [expr {$x - 0.11}] $yg [expr {$x + 0.11}] [expr {$ya + 0.15}]
        } elseif {$kind eq "G"} {
            set ya [expr {$yg - 0.07}]
            draw::rect m1 [expr {$x - 0.13}] [expr {$yg - 0.3}] [expr {$x + 0.13}] [expr {$yg + 0.08}]
        } else {
            set ya [lindex $yrow($number) [expr {$orient eq "upright" ? 1 : 2}]]
            draw::rect m1 [expr {$x - 0.11}] [expr {min($ya, $yc)}] [expr {$x + 0.11}] [expr {max($ya, $yc)}]
        }
        draw::via1 $x $ya
        draw::rect m2 [expr {$x - 0.1}] [expr {min($ya, $yt) - 0.15}] [expr {$x + 0.1}] [expr {max($ya, $yt) + 0.15}]
        lappend vias [list $channel $net $x $side]
    }

    # Via2 on each trunk; stubs of one net that meet it from both sides
    # close together share one via and a Metal2 bridge
    foreach key [array names trunk] {
        lassign [split $key ,] channel net
        set xs {}
        foreach via [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $vias $channel] $net] {
            lappend xs [lindex $via 2]
        }
        set placed {}
        foreach x [lsort -real $xs] {
            set near [lsearch -inline -real -sorted -increasing -bisect $placed $x]
            if {$near ne "" && $x - $near < 0.45} {
                draw::rect m2 [expr {$near - 0.1}] [expr {$trunk($key) - 0.15}] [expr {$x + 0.1}] [expr {$trunk($key) + 0.15}]
                continue
            }
            draw::via2 $x $trunk($key)
            lappend placed $x
        }
        lassign $span($key) left right
        draw::rect m3 [expr {max(0, $left - 0.25)}] [expr {$trunk($key) - 0.15}] \
            [expr {min($width, $right + 0.25)}] [expr {$trunk($key) + 0.15}]
    }

    # Tap strips; an n-tap strip is tied to its net's trunk wherever no
    # stub crosses the channel
    foreach strip $strips {
        lassign $strip net kind channel where
        set ys [dict get $stripy $channel,$where]
        draw::tap STRIP$channel$where 0 $kind 0.31 [expr {$width - 0.31}] $ys {}
        if {$kind eq "psd"} continue
        set yt $trunk($channel,$net)
        lassign $span($channel,$net) left right
        set busy [lmap via [lsearch -all -inline -index 0 $vias $channel] {lindex $via 2}]
        set next [expr {max(0.8, $left)}]
        for {set x $next} {$x < min($width - 0.8, $right + 0.01)} {set x [expr {$x + 0.05}]} {
            if {$x < $next} continue
            set clear 1
            foreach other $busy {
                if {abs($other - $x) < 0.55} {set clear 0; break}
            }
            if {!$clear} continue
            set x [draw::snap $x]
            draw::via1h $x [expr {$ys + 0.15}]
            draw::rect m2 [expr {$x - 0.15}] [expr {min($ys, $yt - 0.15)}] [expr {$x + 0.15}] [expr {max($ys + 0.3, $yt + 0.15)}]
            draw::via2 $x $yt
            set next [expr {$x + 3.0}]
        }
    }

    # Metal4 columns, with their vias and the capacitors they reach
    set result {}
    foreach column $columns {
        lassign $column net x lo hi channels kind anchor
        set ys {}
        foreach channel $channels {
            draw::via3 $x $trunk($channel,$net)
            lappend ys $trunk($channel,$net)
        }
        switch -- $kind {
            strip {
                foreach strip [lsearch -all -inline -index 1 $strips psd] {
                    lassign $strip other kind channel where
                    set ys0 [expr {[dict get $stripy $channel,$where] + 0.15}]
                    draw::via1h $x $ys0
                    draw::rect m2 [expr {$x - 0.3}] [expr {$ys0 - 0.15}] [expr {$x + 0.3}] [expr {$ys0 + 0.15}]
                    draw::via2 $x $ys0
                    draw::rect m3 [expr {$x - 0.3}] [expr {$ys0 - 0.15}] [expr {$x + 0.3}] [expr {$ys0 + 0.15}]
                    draw::via3 $x $ys0
                    lappend ys $ys0
                }
            }
            anchor {
                lassign $anchor net x rownumber dy which name size x0 dy0
                set y [expr {[lindex $yrow($rownumber) 0] + $dy}]
                lappend ys $y
                if {$which eq "top"} {
                    set y0 [expr {[lindex $yrow($rownumber) 0] + $dy0}]
                    mim $x0 $y0 $size
                    tab $x0 $y0 $size
                } else {
                    draw::via4 $x $y
                }
            }
            north - south {
                set edge [expr {$kind eq "north" ? $top - 0.15 : 0.15}]
                lappend ys $edge
            }
        }
        set ys [lsort -real $ys]
        draw::vertical $x [lindex $ys 0] [lindex $ys end]
        if {$kind in {north south}} {
            pin $net m4 $x $edge
            lappend result [list $net m4 [draw::snap $x] [draw::snap $edge]]
        }
    }

    # Pins on the trunks at the edges, and the rails at their west ends
    foreach pin $pins {
        lassign $pin net side channel
        if {$side ni {west east}} continue
        set x [expr {$side eq "west" ? 0.15 : $width - 0.15}]
        pin $net m3 $x $trunk($channel,$net)
        lappend result [list $net m3 [draw::snap $x] $trunk($channel,$net)]
    }
    set labelled {}
    foreach rail $rails {
        lassign $rail net channel
        if {$net in $labelled} continue
        lappend labelled $net
        pin $net m3 0.15 $trunk($channel,$net)
        lappend result [list $net m3 0.15 $trunk($channel,$net)]
    }
    foreach key [dict keys $stripy] {
        lassign [split $key ,] channel where
        set strip [lsearch -inline -index 2 [lsearch -all -inline -index 3 $strips $where] $channel]
        lassign $strip net kind
        if {$kind eq "psd" && $net ni $labelled} {
            lappend labelled $net
            set ys [expr {[dict get $stripy $key] + 0.15}]
            pin $net m1 0.45 $ys
            lappend result [list $net m1 0.45 [draw::snap $ys]]
        }
    }
    return $result
}

# Quiet nets keep the tracks beside them free over their length, which
# lowers their wiring capacitance
proc cells::quiet {nets} {
    variable quiet $nets
}

# Whether a net would sit beside a quiet one on the track below
proc cells::Crowded {net left right below channel name} {
    variable quiet
    upvar 1 $name span
    foreach other $below {
        if {$net ni $quiet && $other ni $quiet} continue
        lassign $span($channel,$other) low high
        if {$left - 0.25 < $high + 0.5 && $low - 0.25 < $right + 0.5} {return 1}
    }
    return 0
}

# Grow a span to take in x1 to x2
proc cells::Widen {name key x1 x2} {
    upvar 1 $name span
    if {[info exists span($key)]} {
        lassign $span($key) left right
        set span($key) [list [expr {min($left, $x1)}] [expr {max($right, $x2)}]]
    } else {
        set span($key) [list $x1 $x2]
    }
}

# Channel of a net nearest to a given one
proc cells::Nearest {name net channel} {
    upvar 1 $name span
    set best ""
    foreach key [array names span *,$net] {
        set number [lindex [split $key ,] 0]
        if {$best eq "" || abs($number - $channel) < abs($best - $channel)} {set best $number}
    }
    if {$best eq ""} {error "route: $net has no trunk to reach"}
    return $best
}

# Reserve a Metal4 column, or fail on one too close
proc cells::Claim {x lo hi net} {
    variable columns
    if {![Free $x $lo $hi]} {error "route: Metal4 column of $net at x = $x meets another"}
}

proc cells::Free {x lo hi} {
    variable columns
    foreach column $columns {
        lassign $column other at low high
        if {abs($at - $x) < 0.6 && $lo <= $high && $low <= $hi} {return 0}
    }
    return 1
}

# Column for a net over some channels where it lengthens its trunks least
proc cells::Place {name net channels lo hi} {
    upvar 1 $name span
    variable width
    set best ""
    set cost 1e9
    for {set x 0.5} {$x <= $width - 0.5} {set x [expr {$x + 0.05}]} {
        set x [draw::snap $x]
        if {![Free $x $lo $hi]} continue
        set extra 0
        set centre 0
        foreach channel $channels {
            lassign $span($channel,$net) left right
            set extra [expr {$extra + max(0, $left - $x) + max(0, $x - $right)}]
            set centre [expr {$centre + abs($x - ($left + $right) / 2.0)}]
        }
        set total [expr {$extra * 100 + $centre}]
        if {$total < $cost} {
            set cost $total
            set best $x
        }
    }
    if {$best eq ""} {error "route: no room for a Metal4 column of $net"}
    return $best
}
