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

# Place a row of devices left to right, flipped or upright; a number among
# the names adds that much space. Returns the x after the last gap.
proc cells::place {rownumber yc x gap names {flip 0}} {
    foreach name $names {
        if {[string is double -strict $name]} {
            set x [expr {$x + $name}]
            continue
        }
        draw::mos $name $rownumber $x $yc $flip
        set x [expr {[lindex [dict get $::draw::device($name) box] 2] + $gap}]
    }
    return $x
}

# Metal1 straps from a device's contacts (E, O or Ck) straight to a rail at
# height y
proc cells::drop {name kind y} {
    set info $::draw::device($name)
    set yc [dict get $info yc]
    if {[regexp {^C([0-9]+)$} $kind -> index]} {
        set xs [list [lindex [dict get $info contacts] $index]]
    } else {
        set xs [dict get $info $kind]
    }
    foreach x $xs {
        draw::rect m1 [expr {$x - 0.11}] [expr {min($y, $yc)}] [expr {$x + 0.11}] [expr {max($y, $yc)}]
    }
}

# Supply rail: a tap strip with Metal1 and Metal3 over it, joined by
# stacked vias at about the given pitch; with no kind, the metal alone
# The strip stops a well margin short of the ends, so that an n-well drawn
# around it ends with the metal. Each via's centre is snapped first: a centre
# half a grid step off rounds its two edges apart, and Magic writes no cut
# into a via 5 nm too narrow.
proc cells::rail {name rownumber kind x1 x2 y pitch} {
    if {$kind ne ""} {
        draw::tap $name $rownumber $kind [expr {$x1 + 0.31}] [expr {$x2 - 0.31}] $y {}
    }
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

# Metal1 jumper between two contacts of a row, at their height
proc cells::jumper {from to} {
    lassign [split $from .] first a
    lassign [split $to .] second b
    set x1 [lindex [dict get $::draw::device($first) contacts] [string range $a 1 end]]
    set x2 [lindex [dict get $::draw::device($second) contacts] [string range $b 1 end]]
    set yc [dict get $::draw::device($first) yc]
    draw::rect m1 [expr {min($x1, $x2) - 0.13}] [expr {$yc - 0.08}] [expr {max($x1, $x2) + 0.13}] [expr {$yc + 0.08}]
}

# Metal1 bridge over the outer side of a row between two contacts of one
# device, clear of the contacts between them
proc cells::bridge {from to} {
    lassign [split $from .] name a
    set b [lindex [split $to .] 1]
    set info $::draw::device($name)
    set x1 [lindex [dict get $info contacts] [string range $a 1 end]]
    set x2 [lindex [dict get $info contacts] [string range $b 1 end]]
    set yc [dict get $info yc]
    set yb [expr {[dict get $info flip] ? [lindex [dict get $info box] 3] + 0.25 : [lindex [dict get $info box] 1] - 0.25}]
    foreach x [list $x1 $x2] {
        draw::rect m1 [expr {$x - 0.11}] [expr {min($yc, $yb) - 0.08}] [expr {$x + 0.11}] [expr {max($yc, $yb) + 0.08}]
    }
    draw::rect m1 [expr {min($x1, $x2) - 0.11}] [expr {$yb - 0.08}] [expr {max($x1, $x2) + 0.11}] [expr {$yb + 0.08}]
}

# Port on a net's trunk in a channel, with the trunk carried on Metal3 to
# the west (x 0) or east edge of the cell; returns the pin
proc cells::edgepin {name trunks number side width} {
    foreach {channelnumber yt left right} $trunks {
        if {$channelnumber != $number} continue
        if {$side eq "west"} {
            draw::wire m3 $name 0 [expr {$yt - 0.15}] $left [expr {$yt + 0.15}]
            set x 0.15
        } else {
            draw::wire m3 $name $right [expr {$yt - 0.15}] $width [expr {$yt + 0.15}]
            set x [expr {$width - 0.15}]
        }
        pin $name m3 $x $yt
        return [list $name m3 [draw::snap $x] [draw::snap $yt]]
    }
    error "$name has no trunk in channel $number"
}

# Move a placed device sideways
proc cells::slide {name dx} {
    set dx [draw::snap $dx]
    select cell $name
    move ${dx}um 0um
    select clear
    set info $::draw::device($name)
    foreach key {E O contacts gates} {
        dict set info $key [lmap x [dict get $info $key] {expr {$x + $dx}}]
    }
    dict set info G [expr {[dict get $info G] + $dx}]
    lassign [dict get $info box] x1 y1 x2 y2
    dict set info box [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
    set ::draw::device($name) $info
}

# Place a device in a row so that its gate k lines up with gate j of a
# device placed before, facing it across the channel
proc cells::align {name rownumber yc flip k other j} {
    draw::mos $name $rownumber 0 $yc $flip
    set target [lindex [dict get $::draw::device($other) gates] $j]
    slide $name [expr {$target - [lindex [dict get $::draw::device($name) gates] $k]}]
}

# Metal1 on a contact that no wire reaches, grown on the side away from the
# gate to the least area
proc cells::patch {name index} {
    set info $::draw::device($name)
    set x [lindex [dict get $info contacts] $index]
    set yc [dict get $info yc]
    if {[dict get $info flip]} {
        draw::rect m1 [expr {$x - 0.13}] [expr {$yc - 0.08}] [expr {$x + 0.13}] [expr {$yc + 0.45}]
    } else {
        draw::rect m1 [expr {$x - 0.13}] [expr {$yc - 0.45}] [expr {$x + 0.13}] [expr {$yc + 0.08}]
    }
}

# Metal1 bridge between the gate pads of two fingers or devices of a row, on
# the side the gates face, at the height of a gate stub's via
proc cells::gates {first second} {
    set ends {}
    set pads {}
    foreach terminal [list $first $second] {
        lassign [split $terminal .] name kind
        set info $::draw::device($name)
        set x [expr {$kind eq "G" ? [dict get $info G] : [lindex [dict get $info gates] [string range $kind 1 end]]}]
        lappend ends $x
        lappend pads [dict get $info yg]
        set flip [dict get $info flip]
    }
    if {$flip} {
        set yb [expr {min([lindex $pads 0], [lindex $pads 1]) - 0.45}]
    } else {
        set yb [expr {max([lindex $pads 0], [lindex $pads 1]) + 0.45}]
    }
    foreach x $ends yg $pads {
        draw::rect m1 [expr {$x - 0.11}] [expr {min($yg, $yb) - 0.08}] [expr {$x + 0.11}] [expr {max($yg, $yb) + 0.08}]
    }
    draw::rect m1 [expr {[lindex [lsort -real $ends] 0] - 0.11}] [expr {$yb - 0.08}] \
        [expr {[lindex [lsort -real $ends] end] + 0.11}] [expr {$yb + 0.08}]
}
